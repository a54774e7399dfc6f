Limiter loop stability by double injection

.include ../cells/limiter.spice

* current into the rail for the limiter to sink, external 1 nF with its ESR
.param cstore=1n esr=0.1
iload 0 rail dc 1m
rleak rail 0 10meg
cext ext 0 {cstore}
resr rail ext {esr}

* limiter broken between DRIVE and GATE, both sides loaded
xlim rail drive gate rail 0 0 limiter
vinj gate drive dc 0 ac 1
iinj 0 gate dc 0 ac 0

.nodeset v(rail)={vdd + 0.9}
.option method=gear reltol=1e-4

.control
let pm_worst = 1000
let bad = 0
let run = 0

foreach isink 1m 10m
  let const.run = const.run + 1
  alter iload dc = $isink

  * operating point
  op
  let rail_v = v(rail)
  echo "stability: sink $isink, rail $&rail_v V"

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10k 10g
  set vplot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 10g
  set iplot = $curplot

  * Middlebrook combination of the two runs (Tian et al.)
  let tv = -{$vplot}.v(drive) / {$vplot}.v(gate)
  let ti = {$iplot}.i(vinj) / (1 - {$iplot}.i(vinj))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  set wr_singlescale
  wrdata loop_$isink loop_db loop_deg

  * crossover, and the gain above it must stay below 0 dB
  let fc = -1
  meas ac fc when loop_db=0 fall=1
  if fc > 0
    let ph = 0
    meas ac ph find loop_deg at=$&fc
    let fabove = 1.2 * fc
    let gabove = 0
    meas ac gabove max loop_db from=$&fabove to=10g
    let pm = 180 + ph
    let fc_mhz = fc / 1e6
    if gabove > 0
      echo "stability: gain rises above 0 dB again at $isink"
      let const.bad = 1
    end
    if const.run = 1
      let pm_1ma_deg = pm
      let fc_1ma_mhz = fc_mhz
      print pm_1ma_deg fc_1ma_mhz
    else
      let pm_10ma_deg = pm
      let fc_10ma_mhz = fc_mhz
      print pm_10ma_deg fc_10ma_mhz
    end
    if pm < const.pm_worst
      let const.pm_worst = pm
    end
  else
    echo "stability: loop gain never crosses 0 dB at $isink"
    let const.bad = 1
  end
end

* worst margin only when both currents gave a clean crossing
if const.bad = 0
  let phase_margin_deg = const.pm_worst
  print phase_margin_deg
else
  echo "stability: no figure"
end
.endc

.end
