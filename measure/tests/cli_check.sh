#!/bin/sh
# usage: cli_check.sh TOOL CASES WORKDIR CHECK
tool=$1 cases=$2 work=$3/cli_$4
rm -rf "$work" && mkdir -p "$work" || exit 1
out=$work/stdout err=$work/stderr

fail() { echo "cli check $check: $*"; echo "stdout:"; cat "$out"; echo "stderr:"; cat "$err"; exit 1; }
passes() { "$tool" "$@" >"$out" 2>"$err" || fail "exit $? from measure $*"; }
fails() { if "$tool" "$@" >"$out" 2>"$err"; then fail "measure $* exited 0"; fi; [ -s "$err" ] || fail "no message"; }
prints() { grep -qx "$1" "$out" || fail "no line '$1'"; }
says() { grep -q "$1" "$err" || fail "message lacks '$1'"; }

check=$4
case $check in
help)
    passes --help; grep -q "measure loop WAVE" "$out" || fail "no synopsis" ;;
good_phase)
    passes phase "$cases/good_loop.txt" --vdd 0.7; prints "edges = 2"; prints "phase_error_last_ps = -2000" ;;
garbled_loop)
    fails loop "$cases/garbled_loop.txt" --vdd 0.7 --fref 250e6 --ratio 14 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.1e-12 --columns ref,fb
    says "garbled_loop.txt:3: not a number" ;;
missing_file)
    fails loop "$cases/no_such_file.txt" --vdd 0.7 --fref 250e6 --ratio 14 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.1e-12
    says "no_such_file.txt: cannot open" ;;
bad_option)
    fails loop "$cases/good_loop.txt" --vdd 0.7 --bogus 1; says "unknown option --bogus" ;;
known_loop)
    # the figures that tests/cases/loop_known.txt states in its header
    passes loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --lock-cycles 8 --count-cycles 10 --settle-from 1e-9 --phase-out "$work/phase.csv"
    prints "lock_pe_ps = 3"; prints "count_err = 2"; prints "sign_err = 2"; prints "sign_judged_pos = 6"
    prints "sign_judged_neg = 6"; prints "static_offset_ps = 2"; prints "power_mw = 1.75"; prints "settle_cycles = 4"
    prints "vctrl_lock_v = 0.36"; grep -q "^spur_dbc = -39\.[7-9]" "$out" || fail "spur_dbc not -40 dB"
    [ "$(wc -l <"$work/phase.csv")" = 27 ] || fail "phase-out lacks its 26 edges" ;;
few_judged)
    fails loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --lock-cycles 8 --count-cycles 10 --least-judged 7
    says "6 cycles above and 6 below the resting point judged, at least 7"; prints "sign_judged_pos = 6"
    fails loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --lock-cycles 8 --count-cycles 10
    says "c-device: required" ;;
vctrl_cap)
    # 10 kOhm, 13 pF and 0.65 pF at 1 GHz: the branch adds 0.0195 fF
    passes vctrl-cap "$cases/vctrl_ac.txt" --vctrl 0.2,0.35 --r1 10e3 --c1 13e-12 --c2 0.65e-12
    prints "vctrl_cap 0.2000 3.499805e-13"; prints "vctrl_cap 0.3500 9.998052e-14"
    fails vctrl-cap "$cases/vctrl_ac.txt" --vctrl 0.2 --r1 10e3 --c1 13e-12 --c2 0.65e-12
    says "2 rows for 1 control voltages"
    fails vctrl-cap "$cases/vctrl_ac.txt" --vctrl 0.2,0.35 --r1 10e3 --c1 13e-12 --c2 1.0e-12; says "not positive" ;;
good_agree)
    passes agree "$cases/agree_model.txt" "$cases/agree_transistor.csv" --step 100e-12 --edges 5
    prints "agree_pct = 10"
    passes agree "$cases/agree_transistor.csv" "$cases/agree_model.txt" --step -100e-12 --edges 4 \
        --model-first 1 --transistor-first 1
    prints "agree_pct = 10" ;;
short_agree)
    fails agree "$cases/agree_model.txt" "$cases/agree_transistor.csv" --step 100e-12 --edges 6
    says "5 edges, 6 needed" ;;
good_pump)
    passes pump --table "$cases/pump_transfer.csv" --idc 40e-6
    prints "up_slope_a = 4.055e-05"; prints "dn_slope_a = 4.007e-05"; prints "offset_c = 5e-18"
    prints "slope_err_pct = 1.375" ;;
garbled_vco)
    fails search-band "$cases/vco_mid_text.csv" --target 3.5; says "vco_mid_text.csv:3: not a number" ;;
good_vco)
    # a bank of 32 bands 0.1 GHz apart at 1 GHz/V that follows VDD - VCTRL; the drift search runs as the
    # bench runs it, each point answered by f = 5.0 - 0.1 band + (0.35 - (vdd - vctrl))
    awk 'BEGIN { print "band,vctrl,f_ghz"; for (b = 0; b < 32; b++) { f = 5.0 - 0.1 * b
         printf "%d,0.2,%.17g\n%d,0.35,%.17g\n%d,0.5,%.17g\n", b, f - 0.15, b, f, b, f + 0.15 } }' >"$work/table.csv"
    echo "band,vctrl,vdd,f_ghz" >"$work/known.csv"
    for batch in 1 2 3 4 5 6 7 8 9 10; do
        passes drift-next "$work/table.csv" --vdd 0.7 --known "$work/known.csv" --out "$work/next.csv"
        grep -qx "points = 0" "$out" && break
        awk -F, 'NR > 1 { printf "%d,%.17g,%.17g,%.17g\n", $1, $2, $3, 5.0 - 0.1 * $1 + (0.35 - ($3 - $2)) }' \
            "$work/next.csv" >>"$work/known.csv"
    done
    prints "drift_margin_mv = 15"
    passes search-band "$work/table.csv" --vctrl 0.35 --target 3.5
    band=$(sed -n 's/^band = //p' "$out")
    printf 'band,vctrl,vdd,f_ghz\n%s,0.4,0.75,3.505\n%s,0.3,0.65,3.495\n' "$band" "$band" >"$work/push.csv"
    passes vco "$work/table.csv" --vdd 0.7 --push "$work/push.csv" --drift "$work/known.csv"
    prints "overlap_min_pct = 66.6667"; prints "kvco_ghz_v = 1"; prints "kvco_ratio_max = 1"; prints "reach_steps = 1.5"
    prints "kvdd_mhz_v = 100"; prints "band_n14 = $band"; prints "drift_margin_mv = 15"
    prints "fmin_ghz = 1.75"; prints "fmax_ghz = 5.15" ;;
*)
    fail "unknown check" ;;
esac
exit 0
