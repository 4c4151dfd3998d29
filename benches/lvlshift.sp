fromb_lvlshift testbench: delay and rail excursion of a control line into the bank switches

vsup vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* control line from a standard-cell output, 1 ns edges through 1 kohm
va a0 0 pulse(0 {vdd_dig} 1u 1n 1n 999n 2u)
ra a0 a 1k

xdut vdd vdd_dig 0 a y yb fromb_lvlshift

* bank switch gates on each line, about 0.47 pF
xgy 0 y 0 0 sg13_hv_nmos w=10u l=10u ng=1
xgyb 0 yb 0 0 sg13_hv_nmos w=10u l=10u ng=1

.control
save all
tran 1n 5u 0 0.2n
let vdd_level = -1
let dig_level = -1
let isup = 1
meas tran vdd_level avg v(vdd) from=0.5u to=0.9u
meas tran dig_level avg v(vdd_dig) from=0.5u to=0.9u
meas tran isup avg vsup#branch from=0.5u to=0.9u
if (vdd_level < 0) | (dig_level < 0) | (isup > 0.5)
  echo "error: supply measure failed"
  quit 1
end
let idle_na = abs(isup) * 1e9
let level = vdd_level * 0.5
set v50 = $&level
let digital = dig_level * 0.5
set d50 = $&digital

* input 50% to each output's 50%, two rising and two falling inputs
let delay_max_ns = -1e9
let failures = 0
foreach k 1 2
  foreach dir rise fall
    strcmp up $dir rise
    if $up = 0
      set other = fall
    else
      set other = rise
    end
    let t_in = -1
    let t_y = -1
    let t_yb = -1
    meas tran t_in when v(a)=$d50 $dir=$k
    meas tran t_y when v(y)=$v50 $dir=$k
    meas tran t_yb when v(yb)=$v50 $other=$k
    if (t_in < 0) | (t_y < 0) | (t_yb < 0)
      let failures = failures + 1
    end
    let gap = (t_y - t_in) * 1e9
    if gap > delay_max_ns
      let delay_max_ns = gap
    end
    let gap = (t_yb - t_in) * 1e9
    if gap > delay_max_ns
      let delay_max_ns = gap
    end
  end
end
if failures > 0
  echo "error: $&failures delay measurements failed"
  quit 1
end

* output levels at rest, high and low
let y_high = -1
let y_low = -1
meas tran y_high avg v(y) from=1.8u to=1.95u
meas tran y_low avg v(y) from=2.8u to=2.95u
let level_error_mv = max(abs(vdd_level - y_high), abs(y_low)) * 1e3

* worst excursion beyond either rail of its own domain
let excursion_mv = -1e9
foreach node y yb
  let high = (vecmax(v($node)) - vdd_level) * 1e3
  let low = -vecmin(v($node)) * 1e3
  let excursion_mv = max(excursion_mv, max(high, low))
end
foreach node a xdut.ab
  let high = (vecmax(v($node)) - dig_level) * 1e3
  let low = -vecmin(v($node)) * 1e3
  let excursion_mv = max(excursion_mv, max(high, low))
end

echo "delay_max_ns = $&delay_max_ns"
echo "excursion_mv = $&excursion_mv"
echo "level_error_mv = $&level_error_mv"
echo "idle_na = $&idle_na"
.endc
.end
