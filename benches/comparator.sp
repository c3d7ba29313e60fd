Bauvik preamplified comparator (prelatch): offset at taps 1, 8 and 15, decision time and static current

.param vcm=0.9

* SUPPLIES AND REFERENCES
vsupply vddd 0 {vdd}
vbuffer vddbuf 0 {vdd}
vbias vddbias 0 {vdd}
vrefp_source refp_drive 0 1.2
vrefn_source refn_drive 0 0.6
rrefp refp_drive vrefp 10
rrefn refn_drive vrefn 10
crefp vrefp 0 100n
crefn vrefn 0 100n
vground vss 0 0

* BIAS
* The converter's constant-gm cell on its own supply, so the preamplifier tail follows it over
* the corners as in the converter.
xbias pbias nbias vddbias vss cgm_bias

* LADDER
xladder vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefp vss ladder16
+ w=1.41

* TAP SELECTION
* Open links are 1 Tohm and are switched with alter between the searches.
rselect_p1 refp tap1 1T
rselect_p8 refp tap8 1
rselect_p15 refp tap15 1T
rselect_n15 refn tap15 1T
rselect_n8 refn tap8 1
rselect_n1 refn tap1 1T

* INPUT
* A2's output resistance and load on each side, the weaker of the two sources of flashes 2
* and 3. The common mode is a parameter, and the difference rides on it.
vcommon common 0 {vcm}
vinp inp_drive common pulse(0 0 1 0.2n 0.2n 1 2)
vinn inn_drive common pulse(0 0 1 0.2n 0.2n 1 2)
rinp inp_drive inp 36k
rinn inn_drive inn 36k
cinp inp vss 150f
cinn inn vss 150f

* CLOCK BUFFER
* The taper of the strobe driver in clock_buf. Three inversions, so the source is active low.
vstrobe strobe 0 pulse({vdd} 0 2n 0.2n 0.2n 1 2)
rstrobe strobe strobe_in 100
XB1 stage1 strobe_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2 stage1 strobe_in vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB3 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 stage2 stage1 vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB5 clk stage2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB6 clk stage2 vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cclk clk vss 30f $ estimate: strobe line along the flash

* DEVICE UNDER TEST
* One comparator of flash4p on its own. Sigma is taken over the mismatch samples, so the
* systematic kickback of the 14 neighbours, which the flash bench measures, is left out.
xdut inp inn refp refn clk q qb nbias vddd vss prelatch
cq q vss 5f
cqb qb vss 5f

.control
set num_threads=1
set failed = 0

* OFFSET SEARCH
* Each trial starts from an operating point with the input settled behind its 36 kohm, strobes
* once at 2 ns and is read 6 ns later. Sources and links are changed with alter, so the netlist
* is read once. Eight steps over +-32 mV around the tap give 0.25 mV. The offset is taken
* against the static tap difference, which leaves the ladder's own error out.
save v(vddd) v(q) v(qb) v(xdut.xp) v(xdut.xn) v(refp) v(refn)
let ends = 0.032
let trips = vector(16)
foreach k 1 8 15
  alter rselect_p1 = 1T
  alter rselect_p8 = 1T
  alter rselect_p15 = 1T
  alter rselect_n1 = 1T
  alter rselect_n8 = 1T
  alter rselect_n15 = 1T
  alter rselect_p$k = 1
  if $k = 1
    alter rselect_n15 = 1
  end
  if $k = 8
    alter rselect_n8 = 1
  end
  if $k = 15
    alter rselect_n1 = 1
  end
  let centre = ($k - 8) * 0.075
  let lo = -ends
  let hi = ends
  let lo_moved = 0
  let hi_moved = 0
  repeat 8
    let mid = (lo + hi) / 2
    let half_input = (centre + mid) / 2
    let minus_half = -half_input
    alter @vinp[pulse] = [ $&half_input $&half_input 1 0.2n 0.2n 1 2 ]
    alter @vinn[pulse] = [ $&minus_half $&minus_half 1 0.2n 0.2n 1 2 ]
    tran 0.1n 8n
    let last = length(time) - 1
    let full = v(vddd)[0]
    let xp = v(xdut.xp)[last] / full
    let xn = v(xdut.xn)[last] / full
    let qh = v(q)[last] / full
    let qbh = v(qb)[last] / full
    if (xp < 0.1) & (xn > 0.9) & (qh > 0.9) & (qbh < 0.1)
      let hi = mid
      let hi_moved = 1
    else
      if (xn < 0.1) & (xp > 0.9) & (qbh > 0.9) & (qh < 0.1)
        let lo = mid
        let lo_moved = 1
      else
        echo no decision at tap $k, trial $&mid V from the tap
        set failed = 1
      end
    end
  end
  if (lo_moved = 0) | (hi_moved = 0)
    echo trip point of tap $k outside the search range
    set failed = 1
  end
  let static = v(refp)[0] - v(refn)[0]
  let trip = centre + (lo + hi) / 2
  let offset = 1000 * (trip - static)
  set offset_$k = "$&offset"
  let trips[$k] = trip
end

* DECISION TIME
* At each tap, a first strobe at 2 ns with the input 20 mV to the far side presets the SR
* latch, so both outputs must switch. The input then steps to 1 mV beyond the trip point at
* 25 ns and has 55 ns (nine time constants behind 36 kohm) to settle before the second strobe
* at 80 ns. The supply is read late in that evaluation, when only the preamplifier draws
* current.
save v(q) v(qb) v(clk) v(vddd) i(vsupply)
alter @vstrobe[pulse] = [ $&full 0 2n 0.2n 0.2n 20n 78n ]
set slowest = 0
set static_current = 0
foreach k 1 8 15
  alter rselect_p1 = 1T
  alter rselect_p8 = 1T
  alter rselect_p15 = 1T
  alter rselect_n1 = 1T
  alter rselect_n8 = 1T
  alter rselect_n15 = 1T
  alter rselect_p$k = 1
  if $k = 1
    alter rselect_n15 = 1
  end
  if $k = 8
    alter rselect_n8 = 1
  end
  if $k = 15
    alter rselect_n1 = 1
  end
  foreach side 1 -1
    let before = trips[$k] - $side * 0.02
    let after = trips[$k] + $side * 0.001
    let p_before = before / 2
    let n_before = -before / 2
    let p_after = after / 2
    let n_after = -after / 2
    alter @vinp[pulse] = [ $&p_before $&p_after 25n 0.2n 0.2n 1 2 ]
    alter @vinn[pulse] = [ $&n_before $&n_after 25n 0.2n 0.2n 1 2 ]
    tran 0.1n 90n
    let half = v(vddd)[0] / 2
    let clock_edge = -1
    let rising_edge = -1
    let falling_edge = -1
    let preset_level = -1
    let supply = 1
    meas tran clock_edge when v(clk)=$&half rise=1 td=78n
    if $side > 0
      meas tran preset_level find v(q) at=79n
      meas tran rising_edge when v(q)=$&half rise=1 td=79n
      meas tran falling_edge when v(qb)=$&half fall=1 td=79n
    else
      meas tran preset_level find v(qb) at=79n
      meas tran rising_edge when v(qb)=$&half rise=1 td=79n
      meas tran falling_edge when v(q)=$&half fall=1 td=79n
    end
    meas tran supply avg i(vsupply) from=85n to=90n
    if (clock_edge < 0) | (rising_edge < 0) | (falling_edge < 0) | (preset_level < 0) | (preset_level > half / 5) | (supply > 0)
      echo no decision time at tap $k for side $side
      set failed = 1
    else
      let first_edge = rising_edge
      if falling_edge < rising_edge
        let first_edge = falling_edge
      end
      let delay = (first_edge - clock_edge) * 1e9
      if delay > $slowest
        set slowest = "$&delay"
      end
      let current = -supply * 1e6
      if current > $static_current
        set static_current = "$&current"
      end
    end
  end
end

* FIGURES
if $failed = 0
  echo "offset_mv = $offset_15"
  echo "offset_tap1_mv = $offset_1"
  echo "offset_tap8_mv = $offset_8"
  echo "decision_ns = $slowest"
  echo "static_ua = $static_current"
end
.endc

.end
