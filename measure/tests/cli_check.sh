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
        --c-device 0.1e-12 --pump-slope 20e-6 --columns ref,fb
    says "garbled_loop.txt:3: not a number" ;;
missing_file)
    fails loop "$cases/no_such_file.txt" --vdd 0.7 --fref 250e6 --ratio 14 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.1e-12 --pump-slope 20e-6
    says "no_such_file.txt: cannot open" ;;
bad_option)
    fails loop "$cases/good_loop.txt" --vdd 0.7 --bogus 1; says "unknown option --bogus" ;;
known_loop)
    # the figures that tests/cases/loop_known.txt states in its header
    passes loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --pump-slope 20e-6 --lock-cycles 8 --count-cycles 10 --settle-from 1e-9 \
        --phase-out "$work/phase.csv"
    prints "lock_pe_ps = 8.2"; prints "count_err = 2"; prints "sign_err = 2"; prints "sign_judged_pos = 18"
    prints "sign_judged_neg = 6"; prints "static_offset_ps = 1"; prints "zero_slope_ua = 20"
    prints "zero_slope_ratio = 1"; prints "zero_cycles = 19"; prints "power_mw = 1.75"; prints "settle_cycles = 4"
    prints "vctrl_lock_v = 0.359971"; grep -q "^spur_dbc = -39\.[7-9]" "$out" || fail "spur_dbc not -40 dB"
    [ "$(wc -l <"$work/phase.csv")" = 27 ] || fail "phase-out lacks its 26 edges"
    # the pump's slope within 20% of the line's either way passes; just outside it fails after the figures
    passes loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --pump-slope 16.8e-6 --lock-cycles 8 --count-cycles 10
    passes loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --pump-slope 24.9e-6 --lock-cycles 8 --count-cycles 10
    fails loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --pump-slope 16.6e-6 --lock-cycles 8 --count-cycles 10
    says "uA lies 20.48"; prints "static_offset_ps = 1"
    fails loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --pump-slope 25.1e-6 --lock-cycles 8 --count-cycles 10
    says "lies -20.3"; says "outside 20" ;;
few_judged)
    fails loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --pump-slope 20e-6 --lock-cycles 8 --count-cycles 10 --least-judged 7
    says "18 cycles above and 6 below the zero-charge point judged, at least 7"; prints "sign_judged_pos = 18"
    fails loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --pump-slope 20e-6 --lock-cycles 8 --count-cycles 10
    says "c-device: required"
    fails loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --lock-cycles 8 --count-cycles 10
    says "pump-slope: required"
    fails loop "$cases/loop_known.txt" --vdd 0.7 --fref 250e6 --ratio 4 --c1 13e-12 --c2 0.65e-12 \
        --c-device 0.2e-12 --pump-slope 20e-6 --lock-cycles 8 --count-cycles 10 --zero-least 20
    says "19 cycles within 15.000000 ps of 0.201088 ps, at least 20 needed"
    if grep -q " = " "$out"; then fail "figures printed without a zero-charge point"; fi ;;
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
worse_pump_slope)
    # the larger distance from the DC current, with its sign: DN 38 uA (-5%) against UP 41 uA (+2.5%), then the
    # signs' slopes exchanged
    passes pump --table "$cases/pump_dn_worse.csv" --idc 40e-6
    prints "up_err_pct = 2.5"; prints "dn_err_pct = -5"; prints "slope_err_pct = -5"
    passes pump --table "$cases/pump_up_worse.csv" --idc 40e-6
    prints "up_err_pct = -5"; prints "dn_err_pct = 2.5"; prints "slope_err_pct = -5" ;;
good_pump_transfer)
    # 17 cycles at 250 MHz from 2 ns, 5 ps samples, 20 ps edges; charge q0 + k s on 1.105 pF (VCTRL, the project's C2) and in a
    # current pulse; k 42 uA up, 36 uA down, q0 -0.1 fC; +5 ps gives 0.9 of its charge; both switches on 55 ps
    awk 'function clamp(x) { return x < 0 ? 0 : x > 1 ? 1 : x }
         function pulse(x, a, w) { return 0.7 * (clamp((x - a) / 20e-12) - clamp((x - a - w) / 20e-12)) }
         BEGIN { n = split("0 0 0 2 -2 5 -5 10 -10 20 -20 100 -100 200 -200 300 -300", s, " ")
                 for (k = 1; k <= n; k++) { s[k] *= 1e-12
                     q[k] = -0.1e-15 + (s[k] > 0 ? 42e-6 : 36e-6) * s[k] * (s[k] == 5e-12 ? 0.9 : 1) }
                 s[n + 1] = 0; q[n + 1] = 0
                 for (i = 0; i <= 14040; i++) { x = i * 5e-12; ref = fb = upb = dn = iout = 0; v = 0.35
                     for (k = 1; k <= n + 1; k++) { e = 2e-9 + (k - 1) * 4e-9
                         ref += pulse(x, e, 2e-9); fb += pulse(x, e + s[k], 1.5e-9)
                         upb += pulse(x, e + 30e-12, 60e-12); dn += pulse(x, e + 35e-12, 60e-12)
                         if (x >= e + 100e-12) v += q[k] / 1.105e-12
                         if (x > e + 17.5e-12 && x < e + 72.5e-12) iout += q[k] / 55e-12 }
                     printf "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e\n",
                            x, ref, x, fb, x, v, x, 0.35, x, iout, x, 0.7 - upb, x, dn } }' >"$work/transfer.txt"
    passes pump-transfer "$work/transfer.txt" --vdd 0.7 --fref 250e6 --from 0.5e-9 --netlist "$cases/../../spice/lpf.sp" \
        --cscale 1 --cwire 0 --iup-dc 39e-6 --idn-dc 41e-6 --deadzone-at 5e-12
    prints "up_slope_a = 4.2e-05"; prints "dn_slope_a = 3.6e-05"; prints "offset_c = -1e-16"; prints "offset_fc = 0.1"
    # -0.1 fC crosses zero with FB lagging, on the 42 uA side: 2.381 ps; over Icp 40 uA, 2.5 ps
    prints "zero_skew_ps = 2.38095"; prints "offset_ps = 2.5"
    prints "icp_dc_a = 4e-05"; prints "up_err_pct = 5"; prints "dn_err_pct = -10"; prints "slope_err_pct = 10"
    prints "deadzone_pct = 10"; prints "reset_ps = 55"; prints "points = 17"; prints "c_vctrl_f = 1.105e-12"
    prints "c_c1node_f = 2.21e-11"; prints "up_slope_i_a = 4.2e-05"; prints "dn_slope_i_a = 3.6e-05"
    prints "offset_i_c = -1e-16"; prints "deadzone_i_pct = 10"; prints "points_i = 17"
    passes pump-transfer "$work/transfer.txt" --vdd 0.7 --fref 250e6 --from 0.5e-9 --netlist "$cases/../../spice/lpf.sp" \
        --cscale 1 --cwire 0 --iup-dc 39e-6 --idn-dc 41e-6
    prints "slope_err_pct = 10"; if grep -q deadzone "$out"; then fail "a dead zone without --deadzone-at"; fi
    fails pump-transfer "$work/transfer.txt" --vdd 0.7 --fref 250e6 --from 0.5e-9 --netlist "$cases/lpf_unknown.sp" \
        --cscale 1 --cwire 0 --iup-dc 39e-6 --idn-dc 41e-6
    says "element 'V1' not known" ;;
good_pump_settle)
    # power-up: Iup 10% high to 45 ns; trim step at 200 ns: dump 10 mV off to 206 ns; at 400 ns: Iup 5% low to 409 ns
    awk 'BEGIN { for (i = 0; i <= 6000; i++) { x = i * 1e-10; m = 0; d = 0
                     if (x <= 45.01e-9) m = 0.1; if (x > 200.01e-9 && x <= 206.01e-9) d = 0.01
                     if (x > 400.01e-9 && x <= 409.01e-9) m = -0.05
                     printf "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e\n",
                            x, -30e-6 - 40e-6 * m, x, -10e-6, x, 40e-6, x, 0.35 + d, x, 0.35 } }' >"$work/settle.txt"
    passes pump-settle "$work/settle.txt" --window 200e-9
    prints "settle_ns = 45.08"; prints "trim_settle_to_ns = 6.05"; prints "trim_settle_back_ns = 9.06"
    prints "trim_settle_ns = 9.06"
    awk '$1 > 200.01e-9 && $1 <= 206.01e-9 { $8 = "3.5000000000e-01" } { print }' "$work/settle.txt" >"$work/still.txt"
    fails pump-settle "$work/still.txt" --window 200e-9; says "never left its band after the step at 200" ;;
good_bank)
    # periods 200 ps + 10 ps x code, rows out of order: every bit on its binary share
    passes bank-steps "$cases/bank_binary.csv"
    small bit_err_pct; prints "unit_ps = 10"; prints "step_b0_ps = 10"; prints "step_b4_ps = 160"
    prints "share_b0 = 1"; prints "share_b4 = 1"
    # bits 3 and 4 exchanged: u = 277/341 of 10 ps, bit 3 at 2 x 341/277
    passes bank-steps "$cases/bank_swap.csv"
    prints "bit_err_pct = 146.209"; prints "worst_bit = 3"; prints "unit_ps = 8.12317"; prints "step_b3_ps = 160"
    prints "share_b4 = 0.615523" ;;
bad_bank)
    fails bank-steps "$cases/bank_missing.csv"; says "bank_missing.csv: bank table: band 8 missing"
    fails bank-steps "$cases/bank_garbled.csv"; says "bank_garbled.csv:4: not a number"
    fails bank-steps "$cases/vco_mid_header_only.csv"; says "vco_mid_header_only.csv: empty"
    fails bank-steps "$cases/no_such_file.csv"; says "no_such_file.csv: cannot open"
    fails bank-steps "$cases/bank_binary.csv" --bits 4; says "band 16.000000 is not 0 or a single bit's code"
    fails bank-steps; says "missing TABLE" ;;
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
good_search_paths)
    # f = 6.0 - 0.15 band GHz: at 3.6 GHz band 16 counts either way; rows in either order read alike
    for table in search_mid.csv search_mid_reversed.csv; do
        passes search-paths "$cases/$table" --target 3.6
        prints "bands_counted = 9"; prints "bands_ending = 2"; prints "band_reach = 16"
        [ "$(grep '^counted ' "$out" | tr '\n' ' ')" = "counted 8 counted 12 counted 14 counted 15 counted 16 counted 17 counted 18 counted 20 counted 24 " ] || fail "counted bands"
        [ "$(grep '^end ' "$out" | tr '\n' ' ')" = "end 15 end 16 " ] || fail "end bands"
    done
    passes search-paths "$cases/search_mid.csv" --target 3.55
    prints "bands_ending = 1"; prints "end 16" ;;
bad_search_paths)
    fails search-paths "$cases/search_mid_gap.csv" --target 3.6; says "search_mid_gap.csv: band table: band 16 given twice"
    fails search-paths "$cases/search_mid_short.csv" --target 3.6; says "search_mid_short.csv: f(VMID): 24 bands"
    fails search-paths "$cases/vco_mid_header_only.csv" --target 3.6; says "vco_mid_header_only.csv: empty"
    fails search-paths "$cases/vco_mid_text.csv" --target 3.6; says "vco_mid_text.csv:3: not a number"
    fails search-paths "$cases/no_such_file.csv" --target 3.6; says "no_such_file.csv: cannot open"
    fails search-paths "$cases/search_mid.csv"; says "target: required"
    fails search-paths "$cases/search_mid.csv" --target 3.6 --count-low 1.02; says "count window" ;;
known_ripple)
    # a 3.5 GHz sine, 0.5 ps samples over 260 ns, its edges early by d: a drift of 2 ps/us throughout and, from
    # t0 = 110 ns, 2 ps sin(u) - 1 ps cos(u) + 0.5 ps sin(2u), u = 2 pi 20 MHz (t - t0), whose swing is 4.6818 ps
    # (twice the fundamental's amplitude 4.472, the sum of amplitudes 5.472)
    awk 'BEGIN { pi = atan2(0, -1); for (i = 0; i <= 520000; i++) { x = i * 0.5e-12; u = 2 * pi * 20e6 * (x - 110e-9)
                     d = 2e-6 * x + (x > 110e-9 ? 2e-12 * sin(u) - 1e-12 * cos(u) + 0.5e-12 * sin(2 * u) : 0)
                     printf "%.12e %.12e\n", x, sin(2 * pi * 3.5e9 * (x + d)) } }' >"$work/ripple.txt"
    set -- ripple "$work/ripple.txt" --columns osc --signal osc --level 0 --fref 250e6 --ratio 14 --ripple-hz 20e6 \
        --t0 110e-9
    passes "$@" --on-from 150.1e-9 --on-to 250.1e-9 --off-from 5.1e-9 --off-to 105.1e-9 --model-pp 4e-12 \
        --out "$work/tie.csv"
    prints "edges_on = 350"; prints "edges_off = 350"; prints "model_pp_ps = 4"; prints "model_within_pct = 20"
    near() { awk -v n="$1" -v v="$2" -v e="$3" '$1 == n { found = 1; ok = ($3 - v < e && v - $3 < e) }
                                               END { exit !(found && ok) }' "$out" || fail "$1 not $2"; }
    near fit_pp_ps 4.6818 0.01; near fit_in_phase_ps 2 0.01; near fit_quadrature_ps -1 0.01
    near fit_slope_ps_us 2 0.05; near off_fit_pp_ps 0 0.01; near model_over_fit 0.8544 0.002
    prints "model_within = 1"
    awk '$1 == "fit_residual_ps" { exit !($3 < 0.01) }' "$out" || fail "fit_residual_ps not near 0"
    awk '$1 == "tie_on_pp_ps" { exit !($3 > 4.7) }' "$out" || fail "tie_on_pp_ps lacks the drift"
    [ "$(wc -l <"$work/tie.csv")" = 351 ] || fail "--out lacks its 350 edges"
    passes "$@" --on-from 150.1e-9 --on-to 250.1e-9 --model-pp 3.6e-12; prints "model_within = 0"
    # the zero check: a window without the ripple passes, one with it fails after its figures
    passes "$@" --on-from 5.1e-9 --on-to 105.1e-9 --at-most 0.3e-12; prints "under_limit = 1"
    fails "$@" --on-from 150.1e-9 --on-to 250.1e-9 --at-most 0.3e-12; says "not under 0.3 ps"
    prints "under_limit = 0"
    fails "$@" --on-from 5.1e-9 --on-to 105.1e-9 --off-from 150.1e-9 --off-to 250.1e-9 --at-most 0.3e-12
    says "not under 0.3 ps"
    # a window of 37.5 REF cycles, a lost edge, missing options
    fails "$@" --on-from 100.1e-9 --on-to 250.1e-9; says "on window: whole windows"
    fails "$@" --on-from 150.1e-9 --on-to 250.1e-9 --off-from 5.1e-9 --off-to 55.1e-9; says "off window: whole"
    fails ripple "$work/ripple.txt" --columns osc --signal osc --level 0 --fref 250e6 --ratio 5 --ripple-hz 20e6 \
        --t0 110e-9 --on-from 150.1e-9 --on-to 250.1e-9; says "lost or extra edge"
    fails ripple "$work/ripple.txt" --columns osc --signal osc --level 0 --fref 250e6 --ratio 14 --t0 110e-9 \
        --on-from 150.1e-9 --on-to 250.1e-9; says "ripple-hz: required"
    fails "$@" --on-from 150.1e-9 --on-to 250.1e-9 --off-from 5.1e-9; says "off-to: required"
    fails ripple "$cases/empty.txt" --columns osc --signal osc --level 0 --fref 250e6 --ratio 14 --ripple-hz 20e6 \
        --t0 110e-9 --on-from 150.1e-9 --on-to 250.1e-9
    [ -s "$err" ] || fail "no message for an empty wave" ;;
isf_missing)
    fails isf "$cases/no_such_wave.txt" --columns vdiff,inp,inn,outp,outn --kicks "$cases/no_such_kicks.csv"
    says "no_such_wave.txt: cannot open"
    fails isf "$cases/good_loop.txt" --columns vdiff,inp,inn --kicks "$cases/no_such_kicks.csv"
    says "five names" ;;
noise_phases)
    fails ring-noise "$cases/empty.txt" --phases 0,0.5 --stage xst; says "1 noise files for 2 phases"
    fails ring-noise "$cases/empty.txt" --phases 1.5 --stage xst; says "not a phase"
    fails ring-noise "$cases/empty.txt" --phases 0.5 --stage xst; says "empty"
    fails on-noise "$cases/empty.txt" --trim 40; says "5-bit" ;;
noise_decades)
    # a .noise table as wrdata writes it (wr_vecnames, wr_singlescale): a stage device at 1e-24 A^2/Hz, a bias
    # device at 4e-22 falling 10 dB a decade from 1 MHz; the old two-point options are gone
    table=$work/noise0.txt
    printf '%s\n' " frequency onoise_spectrum onoise_r.xst.r1 onoise_n.xbias.nd" \
        " 1e4 2.002498439e-11 1e-12 2e-11" " 1e5 2.002498439e-11 1e-12 2e-11" " 1e6 2.002498439e-11 1e-12 2e-11" \
        " 1e7 6.403124237e-12 1e-12 6.324555320e-12" " 1e8 2.236067977e-12 1e-12 2e-12" >"$table"
    passes ring-noise "$table" --phases 0.25 --stage xst
    prints "ring_noise 0.250000 1.000000e-24 1.000000e-24 1.000000e-24 1.000000e-24 1.000000e-24\
 4.000000e-22 4.000000e-22 4.000000e-22 4.000000e-23 4.000000e-24"
    passes on-noise "$table" --trim 11
    prints "cp_noise 11 4.010000e-22 4.010000e-22 4.010000e-22 4.100000e-23 5.000000e-24"
    fails ring-noise "$table" --phases 0.25 --stage xst --f-flicker 1e6; says "unknown option --f-flicker"
    # a missing decade, a repeated or out-of-order frequency, a garbled, non-finite or negative value
    bad() { sed "$1" "$table" >"$work/bad.txt"
            fails ring-noise "$work/bad.txt" --phases 0.25 --stage xst; says "$2"
            fails on-noise "$work/bad.txt" --trim 11; says "$2"; }
    bad '4d' "no point at the decade 1000000"
    bad '4s/^ 1e6/ 1e5/' "repeated or out of order"
    bad '3{h;d};4G' "repeated or out of order"
    bad '5s/6.403124237e-12/x/' "not a number"
    bad '5s/6.403124237e-12/nan/' "nan or inf"
    bad '5s/6.403124237e-12/-6.403124237e-12/' "negative" ;;
known_supply)
    # tests/cases/supply_known.txt (its writer states the answers): 100 and 200 MHz/V, 0.1 and -0.05 ps/mV through
    # the dividers, 0.2 and 0.1 ps/mV through the converter, each within 1%
    args="--columns vdd,osc,fb,clkout --ripple-v 0.01 --ripple-hz 2e8 --level 0.35"
    passes supply-answer "$cases/supply_known.txt" $args --ripple-at 1e-9 --from 3.7e-9 --to 12e-9 --ratio 2
    near() { awk -v n="$1" -v x="$2" '$1 == n { found = 1; ok = ($3 - x) / x < 0.01 && ($3 - x) / x > -0.01 }
                                    END { exit !(found && ok) }' "$out" || fail "$1 not within 1% of $2"; }
    near kp_i_hz_v 1e8; near kp_q_hz_v 2e8; near div_i_s_v 1e-10; near div_q_s_v -5e-11
    near out_i_s_v 2e-10; near out_q_s_v 1e-10; near div_mean_s 1.5e-10; near out_mean_s 4e-11; near vdd_i_v 0.01
    prints "div_pairs = 16"; prints "out_pairs = 33"
    # a wrong origin, a lost pair and a missing column fail
    fails supply-answer "$cases/supply_known.txt" $args --ripple-at 1.5e-9 --from 3.7e-9 --to 12e-9 --ratio 2
    says "origin or amplitude wrong"
    fails supply-answer "$cases/supply_known.txt" $args --ripple-at 1e-9 --from 3.7e-9 --to 12e-9 --ratio 3
    says "lost or extra edge"
    fails supply-answer "$cases/supply_known.txt" --columns vdd,osc,fb --ripple-v 0.01 --ripple-hz 2e8 \
        --level 0.35 --ripple-at 1e-9 --from 3.7e-9 --to 12e-9 --ratio 2 ;;
*)
    fail "unknown check" ;;
esac
exit 0
