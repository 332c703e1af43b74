charge pump: currents over vctrl and trim, power, net charge of equal pulses
.include header.spice
.include spice/cp.sp
.options method=trap

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* pfd stand-in: 20 ps edges behind 1 kohm into inverters
vupdc upa 0 0
vuppl upsrc upa pulse(0 {vdd} 1n 20p 20p 30p 4n)
vdndc dna 0 0
vdnpl dnsrc dna pulse(0 {vdd} 1n 20p 20p 30p 4n)
rup upsrc upin 1k
rdn dnsrc dnin 1k
Nupb_p upb upin vdrv vdrv pmos_lvt l=20n nfin=4
Nupb_n upb upin 0 0 nmos_lvt l=20n nfin=4
Nup_p up upb vdrv vdrv pmos_lvt l=20n nfin=4
Nup_n up upb 0 0 nmos_lvt l=20n nfin=4
Ndnb_p dnb dnin vdrv vdrv pmos_lvt l=20n nfin=4
Ndnb_n dnb dnin 0 0 nmos_lvt l=20n nfin=4
Ndn_p dn dnb vdrv vdrv pmos_lvt l=20n nfin=4
Ndn_n dn dnb 0 0 nmos_lvt l=20n nfin=4

* trim code
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0

* bias block sink
iref iref 0 {10u/rscale}

xcp up upb dn dnb vcp iref trim0 trim1 trim2 trim3 trim4 vdd 0 cp

* vctrl: ammeter, holding source, loop filter to vdd, varactor gates
vam vcp vctrl 0
rct vs vctrl 1
vct vs 0 0.35
r1 vctrl nc1 {5.88k*rscale}
c1 nc1 vdd {22.1p*cscale}
c2 vctrl vdd {1.105p*cscale}
cvar vctrl 0 {40f*cscale}

.control
op
let vtmp = v(vdd)
set vddv = "$&vtmp"
set worst = 0
set icp15 = 0
foreach code 0 15 31
  set b0 = 0
  set b4 = 0
  if $code > 0
    set b0 = $vddv
  end
  if $code > 15
    set b4 = $vddv
  end
  alter vt0 dc = $b0
  alter vt1 dc = $b0
  alter vt2 dc = $b0
  alter vt3 dc = $b0
  alter vt4 dc = $b4
  foreach j 0 1 2 3 4 5 6
    let vc = 0.2 + $j*($vddv - 0.4)/6
    set vcs = "$&vc"
    alter vct dc = $vcs
    alter vupdc dc = $vddv
    alter vdndc dc = 0
    op
    let iu = i(vam)*1e6
    set ius = "$&iu"
    let dbg = (v(xcp.dump) - v(vctrl))*1e3
    echo "  up state: dump-vctrl $&dbg mv, vbp $&v(xcp.vbp), x $&v(xcp.x), ps $&v(xcp.ps), ns $&v(xcp.ns)"
    alter vupdc dc = 0
    alter vdndc dc = $vddv
    op
    let id = -i(vam)*1e6
    let dbg = (v(xcp.dump) - v(vctrl))*1e3
    echo "  dn state: dump-vctrl $&dbg mv, vbp $&v(xcp.vbp), x $&v(xcp.x), ps $&v(xcp.ps), ns $&v(xcp.ns)"
    let mm = 200*abs($ius - id)/($ius + id)
    if mm > $worst
      set worst = "$&mm"
    end
    echo "trim $code vctrl $vcs: iup $ius idn $&id ua, mismatch $&mm %"
    if $j = 0
      echo "iup_ua_t{$code}_lo = $ius"
      echo "idn_ua_t{$code}_lo = $&id"
    end
    if $j = 3
      echo "iup_ua_t{$code}_mid = $ius"
      echo "idn_ua_t{$code}_mid = $&id"
      if $code = 15
        let icp = ($ius + id)/2
        set icp15 = "$&icp"
      end
    end
    if $j = 6
      echo "iup_ua_t{$code}_hi = $ius"
      echo "idn_ua_t{$code}_hi = $&id"
    end
  end
end
echo "mismatch_pct = $worst"
echo "icp_ua_trim15 = $icp15"

* power, both switches off, vctrl at vmid
let vmid = $vddv/2
set vmids = "$&vmid"
alter vct dc = $vmids
alter vupdc dc = 0
alter vdndc dc = 0
op
let p31 = -i(vdd)*$vddv*1e6
echo "power_uw_trim31 = $&p31"
alter vt4 dc = 0
op
let p15 = -i(vdd)*$vddv*1e6
echo "power_uw = $&p15"
let il = i(vam)*1e9
echo "ileak_off_na = $&il"

* equal 50 ps pulses each 4 ns at trim 15
alter rct = 1e6
tran 1p 17n
meas tran qa integ i(vam) from=8.5n to=12.5n
meas tran qb integ i(vam) from=12.5n to=16.5n
let qnet = qb*1e15
let qprev = qa*1e15
echo "qnet_fc = $&qnet"
echo "qnet_prev_fc = $&qprev"
meas tran vdmin min v(xcp.dump) from=12.5n to=16.5n
meas tran vdmax max v(xcp.dump) from=12.5n to=16.5n
let dsw = (vdmax - vdmin)*1e3
echo "dump_swing_mv = $&dsw"
echo bench_end
.endc
.end
