#!/bin/sh
# usage: cli_check.sh TOOL CASES WORKDIR CHECK
tool=$1 cases=$2 work=$3/cli_$4
rm -rf "$work" && mkdir -p "$work" || exit 1
out=$work/stdout err=$work/stderr

fail() { echo "cli check $check: $*"; echo "stdout:"; cat "$out"; echo "stderr:"; cat "$err"; exit 1; }
passes() { "$tool" "$@" >"$out" 2>"$err" || fail "exit $? from measure $*"; }
fails() { if "$tool" "$@" >"$out" 2>"$err"; then fail "measure $* exited 0"; fi; [ -s "$err" ] || fail "no message"; }
prints() { grep -qx "$1" "$out" || fail "no line '$1'"; }
small() { awk -v n="$1" '$1 == n && $3 + 0 < 1e-6 && $3 + 0 >= 0 { found = 1 } END { exit !found }' "$out" || fail "$1 not near 0"; }
says() { grep -q "$1" "$err" || fail "message lacks '$1'"; }

check=$4
case $check in
help)
    passes --help; grep -q "measure loop WAVE" "$out" || fail "no synopsis" ;;
good_phase)
    passes phase "$cases/good_loop.txt" --vdd 0.7; prints "edges = 2"; prints "phase_error_last_ps = -2000" ;;
garbled_loop)
    fails loop "$cases/garbled_loop.txt" --vdd 0.7 --fref 250e6 --ratio 14 --c1 13e-12 --c2 0.65e-12 \
        --columns ref,fb
    says "garbled_loop.txt:3: not a number" ;;
missing_file)
    fails loop "$cases/no_such_file.txt" --vdd 0.7 --fref 250e6 --ratio 14 --c1 13e-12 --c2 0.65e-12
    says "no_such_file.txt: cannot open" ;;
bad_option)
    fails loop "$cases/good_loop.txt" --vdd 0.7 --bogus 1; says "unknown option --bogus" ;;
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
         for (k = 0; k < 5; k++) printf "%d,%.17g,%.17g\n", b, 0.2 + 0.075 * k, f - 0.15 + 0.075 * k } }' >"$work/table.csv"
    echo "band,vctrl,vdd,f_ghz" >"$work/known.csv"
    for batch in 1 2 3 4 5 6 7 8 9 10; do
        passes drift-next "$work/table.csv" --vdd 0.7 --known "$work/known.csv" --out "$work/next.csv"
        grep -qx "points = 0" "$out" && break
        awk -F, 'NR > 1 { printf "%d,%.17g,%.17g,%.17g\n", $1, $2, $3, 5.0 - 0.1 * $1 + (0.35 - ($3 - $2)) }' \
            "$work/next.csv" >>"$work/known.csv"
    done
    prints "drift_margin_mv = 15"
    # pushing: +50 MHz/V in the bands picked for 3.0 and 4.0 GHz, +100 MHz/V in the 3.5 GHz band
    echo "band,vctrl,vdd,f_ghz" >"$work/push.csv"
    for target in 3.0 3.5 4.0; do
        passes search-band "$work/table.csv" --vctrl 0.35 --target $target
        band=$(sed -n 's/^band = //p' "$out")
        slope=0.05; [ $target = 3.5 ] && slope=0.1
        for vdd in 0.665 0.69 0.695 0.705 0.71 0.735; do
            awk -v b=$band -v s=$vdd -v k=$slope -v f=$target \
                'BEGIN { printf "%d,%.17g,%.17g,%.17g\n", b, 0.35 + s - 0.7, s, f + k * (s - 0.7) }' >>"$work/push.csv"
        done
        [ $target = 3.5 ] && band35=$band
    done
    band=$band35
    passes vco "$work/table.csv" --vdd 0.7 --push "$work/push.csv" --drift "$work/known.csv"
    prints "overlap_min_pct = 66.6667"; prints "kvco_ghz_v = 1"; prints "kvco_ratio_max = 1"; prints "reach_steps = 1.5"
    prints "kvdd_mhz_v = 100"; prints "pushing_mhz_v = 100"; small alternation_pct
    prints "band_n14 = $band"; prints "drift_margin_mv = 15"
    prints "fmin_ghz = 1.75"; prints "fmax_ghz = 5.15" ;;
*)
    fail "unknown check" ;;
esac
exit 0
