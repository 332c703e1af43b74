#!/bin/sh
# usage: bias_cli.sh TOOL WORKDIR CHECK: the bias commands as the bench calls them, on inputs written here
tool=$1 work=$2/bias_cli_$3 check=$3
rm -rf "$work" && mkdir -p "$work" || exit 1
out=$work/stdout err=$work/stderr
fail() { echo "bias cli check $check: $*"; echo "stdout:"; cat "$out"; echo "stderr:"; cat "$err"; exit 1; }
passes() { "$tool" "$@" >"$out" 2>"$err" || fail "exit $? from measure $*"; }
fails() { if "$tool" "$@" >"$out" 2>"$err"; then fail "measure $* exited 0"; fi; [ -s "$err" ] || fail "no message"; }
prints() { grep -qx "$1" "$out" || fail "no line '$1'"; }
says() { grep -q "$1" "$err" || fail "message lacks '$1'"; }

cat >"$work/noise.txt" <<'END'
frequency onoise_spectrum onoise_n.x.a onoise_n.x.a_id onoise_r.x.r
1e6 13e-9 5e-9 5e-9 12e-9
1e7 26e-9 10e-9 10e-9 24e-9
END
printf ' v-sweep i(vtp)\n 0.69 3.998e-4\n 0.70 4.0e-4\n 0.71 4.002e-4\n' >"$work/sweep.txt"
printf ' frequency i(vtp) i(vtp)\n 1e3 2e-6 0\n frequency i(vtp) i(vtp)\n 2e7 0 -4e-6\n' >"$work/ac.txt"
# a wave of two outputs from 0 to 300 ns, in band from 30 ns; its operating point
awk 'BEGIN { for (k = 0; k <= 300; k++) { t = k * 1e-9; x = (t < 30e-9) ? 0 : 4e-4; y = (t < 20e-9) ? 0 : 0.35;
             printf "%g %g %g %g\n", t, x, t, y } }' >"$work/start.txt"
printf ' a i(vtm) v(vmid) i(vdd)\n 1 4e-4 0.35 -3e-4\n' >"$work/solved.txt"

case $check in
help)
    passes --help; grep -q "measure bias-start WAVE" "$out" || fail "no synopsis" ;;
noise)
    passes bias-noise "$work/noise.txt" --at 1e6 --also 10000000 --shares-out "$work/shares.csv"
    prints "vbn_noise_nv = 13"; prints "vbn_noise_nv_f10000000 = 26"
    [ "$(sed -n 2p "$work/shares.csv" | cut -d, -f1)" = "r.x.r" ] || fail "shares not largest first"
    fails bias-noise "$work/no_such.txt" --at 1e6; says "cannot open"
    fails bias-noise "$work/noise.txt" --at 2e6; says "no row at" ;;
supply)
    passes bias-supply "$work/sweep.txt" "$work/ac.txt" --vdd 0.70 --current "i(vtp)"
    prints "sweep_pct = 0.05"; prints "ac_settled_pct = 0.005"; prints "settled_pct = 0.05"
    prints "ripple_pct = 0.01"; prints "ripple_deg = -90"
    fails bias-supply "$work/sweep.txt" "$work/ac.txt" --vdd 0.70 --current "i(vtp)" --bogus 1; says "unknown option"
    fails bias-supply "$work/sweep.txt" "$work/ac.txt" --vdd 0.705 --current "i(vtp)"; says "no row at the nominal" ;;
start)
    passes bias-start "$work/start.txt" --columns "i(vtm),v(vmid)" --solved "$work/solved.txt" --tail "i(vtm)" \
        --en 10e-9 --fast-off 138e-9 --vdd 0.7 --supply "i(vdd)" --vmid "v(vmid)"
    prints "up_ns = 19.99"; prints "up_last = 0"; prints "power_uw = 210"; prints "vmid_err_mv = 0"
    fails bias-start "$work/start.txt" --columns "i(vtm)" --solved "$work/solved.txt" --tail "i(vtm)" \
        --en 10e-9 --fast-off 138e-9; says "columns, expected 2"
    fails bias-start "$work/start.txt" --columns "i(vtm),v(vmid)" --solved "$work/solved.txt" --tail "i(vtm)" \
        --en 10e-9; says "fast-off: required" ;;
*)
    fail "unknown check" ;;
esac
