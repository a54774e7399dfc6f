OUTLIM start-up with a late reference and bias

.param coil_peak=2.0
.include board.inc

* order and timing of the reference and bias, in us after the rail first reaches 1.0 V
* A positive bias_lead brings the bias up first and the reference that much later, a negative one the reverse.
* Each rises over 1 us, about as long as a rail-powered reference core on a microamp takes to
* charge its picofarad output node. bias_lead is 6 us, because the comparator's first decision after
* the bias arrives takes about 4 us at tt, and a shorter lead would end before a missing reference shows.
.param bias_lead=6 source_rise=1.0
.param reference_delay={max(bias_lead, 0)} bias_delay={max(-bias_lead, 0)}
.param sources_ready={max(reference_delay, bias_delay) + source_rise}
.csparam sources_ready={sources_ready}

* count microseconds from the rail's first crossing of 1.0 V
* The count goes on once started, so that a dip of the rail does not restart the sequence.
btimer 0 timer i = (v(VSTORE) > 1.0 || v(timer) > 1m) ? 1u : 0
ctimer timer 0 1p

* bring up the reference and bias, each from zero on a smooth ramp
.func arrival(delay) = min(max((v(timer) - delay)/source_rise, 0), 1)
.func rise_shape(x) = x*x*(3 - 2*x)
bref vref_source 0 v = {vref}*rise_shape(arrival(reference_delay))
rref vref_source VREF 10k
bbias VSTORE IBIAS i = {ibias}*rise_shape(arrival(bias_delay))

* mark the end of the run once the flag is high with both sources up
bdone done 0 v = (v(PGOOD) > 1.2 && v(timer) > sources_ready) ? 1 : 0

.ic v(VSTORE)=0 v(timer)=0
.save v(VSTORE) v(PGOOD) v(VREF) v(timer) v(done)

.control
* Stop 1 us after the flag is high with both sources up, or at 20 us if it never is.
stop when v(done) > 0.5
tran 0.5n 20u 0 0.5n
let points = length(time)
if time[points - 1] < 19.9u
  let hold_until = time[points - 1] + 1u
  delete all
  stop when time > $&hold_until
  resume
end

* take the flag as high 10 mV above half the rail
* The offset keeps nanovolt solver noise on a 0 V rail from reading as a rise.
let pg_margin = v(PGOOD) - 0.5*v(VSTORE) - 0.01
let pg_rise_s = -1
let rail_at_rise = -1
let reference_at_rise = -1
meas tran pg_rise_s when pg_margin=0 rise=1
meas tran rail_at_rise find v(VSTORE) when pg_margin=0 rise=1
meas tran reference_at_rise find v(VREF) when pg_margin=0 rise=1

* print the rail and reference at the first rise, then the rise time if the flag held to the end
let points = length(time)
let run_end = time[points - 1]
let timer_end = v(timer)[points - 1]
if pg_rise_s > 0 & rail_at_rise > 0
  let pg_rise_rail_v = rail_at_rise
  print pg_rise_rail_v
  if reference_at_rise > -1
    let pg_rise_vref_v = reference_at_rise
    print pg_rise_vref_v
  end
  let pg_hold_from = pg_rise_s + 0.1u
  let pg_hold_margin = -1
  if run_end > pg_hold_from
    meas tran pg_hold_margin min pg_margin from=$&pg_hold_from to=$&run_end
  end
  if pg_hold_margin > 0 & timer_end > sources_ready
    let pg_rise_us = pg_rise_s*1e6
    print pg_rise_us
  else
    echo "power-good fell again, or the run ended before both sources were up; pg_rise_us not printed"
  end
else
  echo "power-good never rose above half the rail; pg_rise_rail_v, pg_rise_vref_v and pg_rise_us not printed"
end

* write the rail, flag and source timer for the plot
set wr_singlescale
wrdata startup_late.txt v(VSTORE) v(PGOOD) v(VREF) v(timer)
.endc
.end
