#!/bin/sh
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/flow/run}
mkdir -p "$run"
run=$(cd "$run" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() {
    echo "flow: $*" >&2
    exit 1
}

# FLOW
# The flow's outputs stay in the run folder, so every run starts clean.
rm -rf "$run/orfs"
mkdir -p "$run/orfs"
start=$(date +%s)
(
    cd "$run/orfs"
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" \
        BAUVIK_FLOW="$root/flow" BAUVIK_RTL="$root/rtl/bauvik_datapath.sv" \
        NUM_CORES=1 finish
) > "$run/flow.log" 2>&1 || fail "the flow failed, see $run/flow.log"

results=$run/orfs/results/sky130hd/bauvik_datapath/base
reports=$run/orfs/reports/sky130hd/bauvik_datapath/base
logs=$run/orfs/logs/sky130hd/bauvik_datapath/base
odb=$results/6_final.odb
[ -s "$odb" ] || fail "no $odb"

# SLOW AND FAST CORNERS
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib rc=max ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min ;;
    esac
    mkdir -p "$run/$corner"
    rm -f "$run/$corner/slack.txt" "$run/$corner/check_setup.rpt"
    BAUVIK_ODB=$odb BAUVIK_LIB=$liberty BAUVIK_RCX=$rcx.$rc.calibre \
        BAUVIK_SDC=$root/flow/datapath.sdc BAUVIK_OUT=$run/$corner \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
        > "$run/$corner/timing.log" 2>&1 || fail "timing at the $corner corner failed, see $run/$corner/timing.log"
    [ -f "$run/$corner/check_setup.rpt" ] || fail "no check_setup report at the $corner corner"
    [ ! -s "$run/$corner/check_setup.rpt" ] || fail "unconstrained paths at the $corner corner, see $run/$corner/check_setup.rpt"
done

# ROUTING CHECKS
rm -f "$run/routes.txt"
BAUVIK_ODB=$odb BAUVIK_OUT=$run \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/routes.tcl" \
    > "$run/routes.log" 2>&1 || fail "the routing checks failed, see $run/routes.log"

# RUN TIME
# The second line of times holds the user and system time of every tool above.
end=$(date +%s)
echo "wall $((end - start)) s" > "$run/runtime.txt"
times > "$run/times.txt"
sed -n '2s/^/cpu (user, system) /p' "$run/times.txt" >> "$run/runtime.txt"

# FIGURES
# Violations add the detailed router's last DRC report (5_route_drc.rpt, one
# "violation type" line each, which must agree with the router's own last
# count in 5_2_route.log), the antenna check of the final layout and the
# signal nets that have no wire in it. A slack as large as the period means
# that nothing was timed.
number() {
    awk -v key="$1" '$1 == key && $2 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ { print $2; found = 1 } END { exit !found }' "$2"
}
slow_setup=$(number setup "$run/slow/slack.txt") || fail "no setup slack at the slow corner"
fast_setup=$(number setup "$run/fast/slack.txt") || fail "no setup slack at the fast corner"
slow_hold=$(number hold "$run/slow/slack.txt") || fail "no hold slack at the slow corner"
fast_hold=$(number hold "$run/fast/slack.txt") || fail "no hold slack at the fast corner"
antennas=$(number antennas "$run/routes.txt") || fail "no antenna count"
unrouted=$(number unrouted "$run/routes.txt") || fail "no count of unrouted nets"
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route DRC report"
drc=$(grep -c "^violation type:" "$reports/5_route_drc.rpt" || true)
router=$(sed -n 's/.*DRT-0199.*Number of violations = \([0-9]*\)\./\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$router" ] || fail "no violation count in 5_2_route.log"
[ "$drc" -eq "$router" ] || fail "5_route_drc.rpt lists $drc violations, the router counted $router"
for slack in "$slow_setup" "$fast_setup" "$slow_hold" "$fast_hold"; do
    awk -v slack="$slack" 'BEGIN { exit !(slack < 100) }' || fail "a slack of $slack ns: nothing was timed"
done

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b ? a : b) }'
}
echo "setup_slack_ns = $(worst "$slow_setup" "$fast_setup")"
echo "hold_slack_ns = $(worst "$slow_hold" "$fast_hold")"
echo "violations = $((drc + antennas + unrouted))"
