Power-good divider ratio at a 1.3 V rail

.include ../cells/pg_divider.spice

* rail held at 1.3 V, PGOODB swept from the rail to 0 V
vrail rail 0 1.3
vgate pgoodb 0 1.3
xdiv rail tap pgoodb 0 pg_divider

.save v(rail) v(tap)

.control
* first point with the section shorted (rising), second with it in (falling)
dc vgate 1.3 0 -1.3
let ratio = v(tap)/v(rail)

* print each threshold only for a ratio between 0 and 1
if length(ratio) = 2
  let ratio_high = ratio[0]
  let ratio_low = ratio[1]
  echo "divider: k is $&ratio_high with PGOODB high, $&ratio_low with PGOODB low"
  if ratio_high > 0.01 & ratio_high < 0.99
    let rise_v = 0.6/ratio_high
    print rise_v
  else
    echo "divider: ratio out of range with PGOODB high, rise_v not printed"
  end
  if ratio_low > 0.01 & ratio_low < 0.99
    let fall_v = 0.6/ratio_low
    print fall_v
  else
    echo "divider: ratio out of range with PGOODB low, fall_v not printed"
  end
else
  echo "divider: sweep did not give two points, no figure"
end
.endc

.end
