fromb_clkgen testbench: non-overlap, lag, edges and skew at the switch load

* supplies and 2 MHz clock from the vdd_dig domain
vsup vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vclk clk_s 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)
rclk clk_s clk 100

xdut vdd vdd_dig 0 clk p1 p1b p1d p1db p2 p2b p2d p2db fromb_clkgen

* low clk gives the phase 2 state
.nodeset v(xdut.clkb_l)={vdd_dig} v(xdut.clkb_n)={vdd_dig} v(xdut.clk_l)=0 v(xdut.ls)=0 v(xdut.lsb)={vdd}
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd}
.nodeset v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0

* switch load on every line: 150 fF of gate and 50 fF of wire
xg1 0 p1 0 0 sg13_hv_nmos w=4u l=8u ng=1
xg2 0 p1b 0 0 sg13_hv_nmos w=4u l=8u ng=1
xg3 0 p1d 0 0 sg13_hv_nmos w=4u l=8u ng=1
xg4 0 p1db 0 0 sg13_hv_nmos w=4u l=8u ng=1
xg5 0 p2 0 0 sg13_hv_nmos w=4u l=8u ng=1
xg6 0 p2b 0 0 sg13_hv_nmos w=4u l=8u ng=1
xg7 0 p2d 0 0 sg13_hv_nmos w=4u l=8u ng=1
xg8 0 p2db 0 0 sg13_hv_nmos w=4u l=8u ng=1
xw1 p1 0 cparasitic c=50f
xw2 p1b 0 cparasitic c=50f
xw3 p1d 0 cparasitic c=50f
xw4 p1db 0 cparasitic c=50f
xw5 p2 0 cparasitic c=50f
xw6 p2b 0 cparasitic c=50f
xw7 p2d 0 cparasitic c=50f
xw8 p2db 0 cparasitic c=50f

.control
save all
* steps of 0.2 ns at most: the generator's slow ramps otherwise let the simulator step over the
* line edges, and the interpolated edge and delay figures then vary from period to period
tran 10n 5u 0 0.2n
let vdd_level = -1
let isup = 1
let idig = 1
meas tran vdd_level avg v(vdd) from=1u to=2.5u
let level = vdd_level * 0.1
set v10 = $&level
let level = vdd_level * 0.5
set v50 = $&level
let level = vdd_level * 0.9
set v90 = $&level

* supply currents over three whole periods
meas tran isup avg vsup#branch from=1u to=2.5u
meas tran idig avg vdig#branch from=1u to=2.5u
if (vdd_level < 0) | (isup > 0.5) | (idig > 0.5)
  echo "error: supply measure failed"
  quit 1
end
let idd_ua = -isup * 1e6
let idd_dig_ua = -idig * 1e6

* three periods from 1 us on, where the clock rises
let nonoverlap_min_ns = 1e9
let nonoverlap_max_ns = -1e9
let lag_min_ns = 1e9
let lag_max_ns = -1e9
let edge_max_ns = -1e9
let skew_max_ns = -1e9
let failures = 0

foreach k 1 2 3

  * dead time, delayed phase fallen to other phase rising
  foreach phase 1 2
    let other = 3 - $phase
    set from = p{$phase}d
    set to = p$&other
    let t_from = -1
    let t_to = -1
    meas tran t_from when v($from)=$v10 fall=$k td=1u
    meas tran t_to when v($to)=$v10 rise=$k td=1u
    if (t_from < 0) | (t_to < 0)
      let failures = failures + 1
    end
    let gap = (t_to - t_from) * 1e9
    if gap < nonoverlap_min_ns
      let nonoverlap_min_ns = gap
    end
    if gap > nonoverlap_max_ns
      let nonoverlap_max_ns = gap
    end
  end

  * delayed phase behind its advanced phase
  foreach phase p1 p2
    foreach dir rise fall
      let t_from = -1
      let t_to = -1
      meas tran t_from when v($phase)=$v50 $dir=$k td=1u
      meas tran t_to when v({$phase}d)=$v50 $dir=$k td=1u
      if (t_from < 0) | (t_to < 0)
        let failures = failures + 1
      end
      let gap = (t_to - t_from) * 1e9
      if gap < lag_min_ns
        let lag_min_ns = gap
      end
      if gap > lag_max_ns
        let lag_max_ns = gap
      end
    end
  end

  * complement against its phase
  foreach line p1 p1d p2 p2d
    foreach dir rise fall
      strcmp up $dir rise
      if $up = 0
        set other = fall
      else
        set other = rise
      end
      let t_from = -1
      let t_to = -1
      meas tran t_from when v($line)=$v50 $dir=$k td=1u
      meas tran t_to when v({$line}b)=$v50 $other=$k td=1u
      if (t_from < 0) | (t_to < 0)
        let failures = failures + 1
      end
      let gap = abs(t_to - t_from) * 1e9
      if gap > skew_max_ns
        let skew_max_ns = gap
      end
    end
  end

  * 10 to 90% edges
  foreach line p1 p1b p1d p1db p2 p2b p2d p2db
    let t_from = -1
    let t_to = -1
    meas tran t_from when v($line)=$v10 rise=$k td=1u
    meas tran t_to when v($line)=$v90 rise=$k td=1u
    if (t_from < 0) | (t_to < 0)
      let failures = failures + 1
    end
    let gap = (t_to - t_from) * 1e9
    if gap > edge_max_ns
      let edge_max_ns = gap
    end
    let t_from = -1
    let t_to = -1
    meas tran t_from when v($line)=$v90 fall=$k td=1u
    meas tran t_to when v($line)=$v10 fall=$k td=1u
    if (t_from < 0) | (t_to < 0)
      let failures = failures + 1
    end
    let gap = (t_to - t_from) * 1e9
    if gap > edge_max_ns
      let edge_max_ns = gap
    end
  end

end

if failures > 0
  echo "error: $&failures edge measurements failed"
  quit 1
end
* worst excursion beyond either rail, over every node of the generator and its lines
display > clkgen_vectors.txt
set words = ( `grep -o ^[[:space:]]*xdut[.][a-z0-9_.]* clkgen_vectors.txt` )
set lines = ( p1 p1b p1d p1db p2 p2b p2d p2db )
let internal_nodes = 0
let excursion_mv = -1e9
set excursion_node = none
foreach word $words $lines
  strstr internal $word xdut.
  if $internal = 0
    let internal_nodes = internal_nodes + 1
  end
  let high = (vecmax(v($word)) - vdd_level) * 1e3
  let low = -vecmin(v($word)) * 1e3
  if high > excursion_mv
    let excursion_mv = high
    set excursion_node = $word
  end
  if low > excursion_mv
    let excursion_mv = low
    set excursion_node = $word
  end
end
if internal_nodes < 1
  echo "error: no internal node of the generator was read"
  quit 1
end
echo "worst excursion at $excursion_node, $&internal_nodes internal nodes and 8 lines"

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "lag_min_ns = $&lag_min_ns"
echo "lag_max_ns = $&lag_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "idd_ua = $&idd_ua"
echo "idd_dig_ua = $&idd_dig_ua"
echo "excursion_mv = $&excursion_mv"
.endc

.end
