* noise on vbn_vco, the ring tails' common gate: the bias block loaded by the four ring tails (l=160n nfin=200,
* drains 0.29 V below vdd as the ring's tail nodes); output vbn_vco, each device's share at four offsets.
* then the tails' answer to a small source in series with their gate (gm of the four tails) for the hand figure.
.include header.spice
.include spice/bias.sp
.options method=trap

vdd vdd 0 dc {vdd} ac 1
vcp vddcp 0 dc {vdd}
xbias vdd 0 vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
Npd pd pd vddcp vddcp pmos_lvt l=40n nfin=8 $ pump stand-in diode at iref
vim pd iref 0
Cl2 vbn_div 0 20f
Cl3 vbn_c2c 0 20f
* the four ring tails
Btd td 0 v = v(vdd) - 0.29
vtm td tdm 0
Nt1 tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200
Nt2 tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200
Nt3 tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200
Nt4 tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200

.control
set numdgt=6
op
let itail_ua = -i(vtm) / 4 * 1e6
let vbn_v = v(vbn_vco)
let rbf_mv = (v(xbias.rbf) - v(xbias.rb)) * 1e3
echo "rbf_minus_rb_mv = $&rbf_mv"
let xs_v = v(xbias.xs)
echo "xs_v = $&xs_v"
echo "itail_ua = $&itail_ua"
echo "vbn_vco_v = $&vbn_v"
noise v(vbn_vco) vdd lin 1 10k 10k 1
print all > vbn_noise_10k.txt
noise v(vbn_vco) vdd lin 1 100k 100k 1
print all > vbn_noise_100k.txt
noise v(vbn_vco) vdd lin 1 1meg 1meg 1
print all > vbn_noise_1m.txt
noise v(vbn_vco) vdd lin 1 10meg 10meg 1
print all > vbn_noise_10m.txt
noise v(vbn_vco) vdd lin 1 100meg 100meg 1
print all > vbn_noise_100m.txt
echo bench_end
.endc
.end
