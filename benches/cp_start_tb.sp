charge pump: start from vctrl at 0 v with up held on, replica opamp offset of both signs
.include header.spice
.include spice/cp.sp
.options method=trap

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* pfd stand-in: up held high, dn held low, through 1 kohm into inverters
vupsrc upsrc 0 {vdd}
vdnsrc dnsrc 0 0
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

* trim 15
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 {vdd}
vt3 trim3 0 {vdd}
vt4 trim4 0 0

iref iref 0 {10u/rscale}

xcp up upb dn dnb vcp iref trim0 trim1 trim2 trim3 trim4 vdd 0 cp

* loop filter to vdd, both nodes discharged to 0 v
vam vcp vctrl 0
r1 vctrl nc1 {5.88k*rscale}
c1 nc1 vdd {22.1p*cscale}
c2 vctrl vdd {1.105p*cscale}
cvar vctrl 0 {40f*cscale}
.ic v(vctrl)=0 v(nc1)=0

* bench-only pull on the replica opamp output, open unless a case closes it
rforce xcp.vbp vdd 1e12

.control
* cases: opamp input offset of +5 mv and -5 mv (x-side input devices shifted, which moves x by
* -5 and +5 mv at vmid), opamp output held at vdd, the same without the fixed quarter of the up
* source (the fault), and opamp output held at vdd at trim 0
foreach case 1 2 3 4 5
  alter n.xcp.nra1 delvtrand=0
  alter n.xcp.nrb1 delvtrand=0
  if $case = 1
    set name = pos
    alter n.xcp.nra1 delvtrand=0.005
    alter n.xcp.nrb1 delvtrand=-0.005
  end
  if $case = 2
    set name = neg
    alter n.xcp.nra1 delvtrand=-0.005
    alter n.xcp.nrb1 delvtrand=0.005
  end
  if $case = 3
    set name = vbpoff
    alter rforce = 1
  end
  if $case = 4
    set name = nofix
    alter n.xcp.npf delvtrand=-1
    alter n.xcp.nrpf delvtrand=-1
  end
  if $case = 5
    set name = vbpoff_t0
    alter n.xcp.npf delvtrand=0
    alter n.xcp.nrpf delvtrand=0
    alter vt0 dc=0
    alter vt1 dc=0
    alter vt2 dc=0
    alter vt3 dc=0
  end
  tran 10p 200n 0 10p
  meas tran iu0 avg i(vam) from=0.5n to=1.5n
  meas tran v50 find v(vctrl) at=50n
  meas tran v200 find v(vctrl) at=200n
  let iu0u = iu0*1e6
  let v50m = v50*1e3
  let v200m = v200*1e3
  echo "iup_at_0v_ua_{$name} = $&iu0u"
  echo "vctrl_50ns_mv_{$name} = $&v50m"
  echo "vctrl_rise_mv_{$name} = $&v200m"
  destroy all
end
echo bench_end
.endc
.end
