Bauvik StrongARM comparator: offset at taps 1, 8 and 15, decision time and supply current

.param vdd=1.8
.param vcm=0.9
.param tap=8
.param vfirst=0 vsecond=0 tswitch=1u period=2u
.param clkhigh=1u clkperiod=2u

* SUPPLIES AND REFERENCES
vsupply vddd 0 {vdd}
vbuffer vddbuf 0 {vdd}
vrefp_source refp_drive 0 1.2
vrefn_source refn_drive 0 0.6
rrefp refp_drive vrefp 10
rrefn refn_drive vrefn 10
crefp vrefp 0 100n
crefn vrefn 0 100n

* LADDER
* The ladder of flash4, so the comparator sees the real tap impedance. Its lengths must follow
* those in cells/flash4.spice.
xladder vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefp vss ladder16
+ l1=0.63 l2=0.5 l3=0.56 l4=0.63 l5=0.715 l6=0.77 l7=0.805 l8=0.83
vground vss 0 0

* TAP SELECTION
* Open links are 1 Tohm, so one netlist serves the three taps through alterparam.
rselect_p1 refp tap1 {tap == 1 ? 1 : 1T}
rselect_p8 refp tap8 {tap == 8 ? 1 : 1T}
rselect_p15 refp tap15 {tap == 15 ? 1 : 1T}
rselect_n15 refn tap15 {tap == 1 ? 1 : 1T}
rselect_n8 refn tap8 {tap == 8 ? 1 : 1T}
rselect_n1 refn tap1 {tap == 15 ? 1 : 1T}

* INPUT
vinp inp_drive 0 pulse({vcm+vfirst/2} {vcm+vsecond/2} {tswitch} 0.2n 0.2n {period/2-0.2n} {period})
vinn inn_drive 0 pulse({vcm-vfirst/2} {vcm-vsecond/2} {tswitch} 0.2n 0.2n {period/2-0.2n} {period})
rinp inp_drive inp 50
rinn inn_drive inn 50

* CLOCK BUFFER
vstrobe strobe 0 pulse(0 {vdd} 2n 0.2n 0.2n {clkhigh} {clkperiod})
rstrobe strobe strobe_in 100
XB1 clkb strobe_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2 clkb strobe_in vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3 clk_drive clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB4 clk_drive clkb vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
vclock clk_drive clk 0

* DEVICE UNDER TEST
* One comparator of flash4 on its own. Sigma is taken over the mismatch samples, so the
* systematic kickback of the 14 neighbours, which the flash bench measures, is left out.
xdut inp inn refp refn clk q qb vddd vss strongarm
cq q vss 5f
cqb qb vss 5f

.control
set num_threads=1
set failed = 0

* OFFSET SEARCH
* Each trial is one evaluation from precharge, read 18 ns after the strobe. The search
* keeps lo below and hi above the trip point, so an end that never moved means no bracket.
* The offset is taken against the static tap difference, which leaves the ladder's own
* error out and keeps the kickback of the evaluation in.
save v(q) v(qb) v(xdut.xp) v(xdut.xn) v(vddd) v(refp) v(refn)
foreach k 1 8 15
  let centre = ($k - 8) * 0.075
  set lo = -0.04
  set hi = 0.04
  alterparam tap = $k
  repeat 12
    let mid = ($lo + $hi) / 2
    let vin = centre + mid
    alterparam vfirst = $&vin
    alterparam vsecond = $&vin
    reset
    tran 20p 20n
    let last = length(time) - 1
    let full = v(vddd)[0]
    let xp = v(xdut.xp)[last] / full
    let xn = v(xdut.xn)[last] / full
    let qh = v(q)[last] / full
    let qbh = v(qb)[last] / full
    if (xp < 0.1) & (xn > 0.9) & (qh > 0.9) & (qbh < 0.1)
      set hi = "$&mid"
    else
      if (xn < 0.1) & (xp > 0.9) & (qbh > 0.9) & (qh < 0.1)
        set lo = "$&mid"
      else
        echo no decision at tap $k, trial $&vin V
        set failed = 1
      end
    end
  end
  if ($lo = -0.04) | ($hi = 0.04)
    echo trip point of tap $k outside the search range
    set failed = 1
  end
  let trip = centre + ($lo + $hi) / 2
  let offset = 1000 * (trip - v(refp)[0] + v(refn)[0])
  set offset_$k = "$&offset"
  set trip_$k = "$&trip"
end

* DECISION TIME
* A first evaluation 20 mV to the far side presets the SR latch, so both outputs must
* switch. The input steps at 12 ns while clk is low. The figure is the first output to
* cross, and the complementary output must follow.
save v(q) v(qb) v(clk) v(vddd)
alterparam tap = 8
alterparam tswitch = 12n
alterparam period = 1
alterparam clkhigh = 8n
alterparam clkperiod = 20n
set slowest = 0
foreach side 1 -1
  let before = $trip_8 - $side * 0.02
  let after = $trip_8 + $side * 0.001
  alterparam vfirst = $&before
  alterparam vsecond = $&after
  reset
  tran 20p 32n
  let half = v(vddd)[0] / 2
  let clock_edge = -1
  let rising_edge = -1
  let falling_edge = -1
  let preset_level = -1
  meas tran clock_edge when v(clk)=$&half rise=1 td=20n
  if $side > 0
    meas tran preset_level find v(q) at=21n
    meas tran rising_edge when v(q)=$&half rise=1 td=21n
    meas tran falling_edge when v(qb)=$&half fall=1 td=21n
  else
    meas tran preset_level find v(qb) at=21n
    meas tran rising_edge when v(qb)=$&half rise=1 td=21n
    meas tran falling_edge when v(q)=$&half fall=1 td=21n
  end
  if (clock_edge < 0) | (rising_edge < 0) | (falling_edge < 0) | (preset_level < 0) | (preset_level > half / 5)
    echo no decision time for side $side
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
  end
end

* SUPPLY CURRENT
* Clocked at 10 MS/s with the input swapping sides each cycle, so every evaluation
* also flips the SR latch and charges the output loads. The clock buffer has its own
* supply. The comparator is charged with what flows into its clk pin around each rising
* edge, because outside those windows the pin current only returns to the buffer.
save i(vsupply) i(vclock)
let before = $trip_8 + 0.02
let after = $trip_8 - 0.02
alterparam vfirst = $&before
alterparam vsecond = $&after
alterparam tswitch = 80n
alterparam period = 200n
alterparam clkhigh = 52n
alterparam clkperiod = 100n
reset
tran 50p 500n
let core_current = 1
meas tran core_current avg i(vsupply) from=100n to=500n
if core_current > 0
  echo no supply current
  set failed = 1
end
set clock_total = 0
foreach cycle 1 2 3 4
  let edge_start = $cycle * 100e-9 + 1e-9
  let edge_stop = $cycle * 100e-9 + 8e-9
  let edge_charge = -1
  meas tran edge_charge integ i(vclock) from=$&edge_start to=$&edge_stop
  if edge_charge < 0
    echo no clock charge in cycle $cycle
    set failed = 1
  end
  let clock_total = $clock_total + edge_charge
  set clock_total = "$&clock_total"
end
let supply = ($clock_total / 400e-9 - core_current) * 1e6

* FIGURES
if $failed = 0
  echo "offset_mv = $offset_15"
  echo "offset_tap1_mv = $offset_1"
  echo "offset_tap8_mv = $offset_8"
  echo "decision_ns = $slowest"
  echo "supply_ua = $&supply"
end
.endc

.end
