Bauvik strobe lag behind the top-plate gate edges

.include supplies.spice
.include clocks.spice

* INPUT
vinp inp_src 0 0.95
vinn inn_src 0 0.85
rinp inp_src inp 50
rinn inn_src inn 50

.include converter.spice

.options klu
.tran 0.5n 200n

.control
save v(xadc.top1) v(xadc.top2) v(xadc.stb1) v(xadc.stb2) v(xadc.stb3) v(vddd)
run
let half = v(vddd)[0]/2

* LAG OF EACH STROBE IN THE SECOND CYCLE
meas tran lag1 trig v(xadc.top1) val=$&half fall=2 targ v(xadc.stb1) val=$&half rise=2
meas tran lag2 trig v(xadc.top2) val=$&half fall=2 targ v(xadc.stb2) val=$&half rise=2
meas tran lag3 trig v(xadc.top1) val=$&half fall=2 targ v(xadc.stb3) val=$&half rise=2
let lags = vector(3)
let lags[0] = lag1
let lags[1] = lag2
let lags[2] = lag3
let strobe_lag_min_ns = 1e9*vecmin(lags)
let strobe_lag_max_ns = 1e9*vecmax(lags)
echo "strobe_lag_min_ns = $&strobe_lag_min_ns"
echo "strobe_lag_max_ns = $&strobe_lag_max_ns"
.endc

.end
