* pfd: perr window edges, by bisection on the phase error
.include header.spice
.include spice/pfd.sp
.options method=trap
.param ph=0 hold_on=0 tref=4n tedge=20p t0=2n

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock sources: 20 ps edges behind 1 kOhm into a small inverter
vref refs 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tref/2-tedge} {tref})
vfb fbs 0 pulse({vdd} 0 {t0+ph} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refs refr 1k
Rfb fbs fbr 1k
Np_dref ref refr vdrv vdrv pmos_lvt l=20n nfin=2
Nn_dref ref refr 0 0 nmos_lvt l=20n nfin=2
Np_dfb fb fbr vdrv vdrv pmos_lvt l=20n nfin=2
Nn_dfb fb fbr 0 0 nmos_lvt l=20n nfin=2

* hold: released in ref's low phase before the first compared edge, or held throughout
vhold holds 0 pwl(0 {vdd} {t0-1.5n} {vdd} {t0-1.48n} {hold_on*vdd})
Rhold holds holdr 1k
Np_dh holdn holdr vdrv vdrv pmos_lvt l=20n nfin=1
Nn_dh holdn holdr 0 0 nmos_lvt l=20n nfin=1
Np_dh2 hold holdn vdrv vdrv pmos_lvt l=20n nfin=1
Nn_dh2 hold holdn 0 0 nmos_lvt l=20n nfin=1

Xpfd ref fb hold up upb dn dnb perr vdd 0 pfd

* pump switch gates and the logic input
Cup up 0 0.5f
Cupb upb 0 0.5f
Cdn dn 0 0.5f
Cdnb dnb 0 0.5f
Cperr perr 0 0.5f

.tran 0.5p 7n 0 1p

.control
* lag side: perr at 0 ps, set at 300 ps
let lo = 0
let hi = 300e-12
let k = 0
while k < 7
  let mid = (lo + hi)/2
  alterparam ph = $&mid
  reset
  run
  meas tran pw find v(perr) at=6.5n
  if pw > 0.5*v(vdd)[0]
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let lagw = (lo + hi)/2*1e12
echo "perr_lag_edge_ps = $&lagw"

* lead side
let lo = 0
let hi = 300e-12
let k = 0
while k < 7
  let mid = -(lo + hi)/2
  alterparam ph = $&mid
  reset
  run
  meas tran pw find v(perr) at=6.5n
  if pw > 0.5*v(vdd)[0]
    let hi = -mid
  else
    let lo = -mid
  end
  let k = k + 1
end
let leadw = (lo + hi)/2*1e12
echo "perr_lead_edge_ps = $&leadw"
echo bench_end
.endc
.end
