varactor c-v: nfin 10 slices, gate on the ring output, channel on vctrl; .ac at 1 GHz and a transient ramp
.include header.spice
.options method=trap
.param vo={vdd-0.1}

* ring use: gate at the output's mean level, channel swept
vctl vctl r0 dc 0
vramp r0 0 dc 0 pwl(0 0 20n 1)
vg_slvt20_ g_slvt20 0 dc {vo} ac 1
vg_slvt40_ g_slvt40 0 dc {vo} ac 1
vg_slvt80_ g_slvt80 0 dc {vo} ac 1
vg_lvt20_ g_lvt20 0 dc {vo} ac 1
vg_lvt40_ g_lvt40 0 dc {vo} ac 1
vg_lvt80_ g_lvt80 0 dc {vo} ac 1
vg_rvt40_ g_rvt40 0 dc {vo} ac 1
vg_rvt80_ g_rvt80 0 dc {vo} ac 1
vg_sram40_ g_sram40 0 dc {vo} ac 1
vg_sram80_ g_sram80 0 dc {vo} ac 1
Nslvt20 vctl g_slvt20 vctl vctl nmos_slvt l=20n nfin=10
Nslvt40 vctl g_slvt40 vctl vctl nmos_slvt l=40n nfin=10
Nslvt80 vctl g_slvt80 vctl vctl nmos_slvt l=80n nfin=10
Nlvt20 vctl g_lvt20 vctl vctl nmos_lvt l=20n nfin=10
Nlvt40 vctl g_lvt40 vctl vctl nmos_lvt l=40n nfin=10
Nlvt80 vctl g_lvt80 vctl vctl nmos_lvt l=80n nfin=10
Nrvt40 vctl g_rvt40 vctl vctl nmos_rvt l=40n nfin=10
Nrvt80 vctl g_rvt80 vctl vctl nmos_rvt l=80n nfin=10
Nsram40 vctl g_sram40 vctl vctl nmos_sram l=40n nfin=10
Nsram80 vctl g_sram80 vctl vctl nmos_sram l=80n nfin=10

* kit check: lvt nfin 10, source, drain and body on ground, gate swept
vk20_ k20 kr dc 0 ac 1
vk40_ k40 kr dc 0 ac 1
vk80_ k80 kr dc 0 ac 1
vk200_ k200 kr dc 0 ac 1
vkramp kr 0 dc 0 pwl(0 0 0.1n 0 18.1n 0.9)
* the first landing's flat reading, reproduced: the tied channel ramped, the gate held at 0 V
vwch wch kr dc -0.1
vwg wg 0 dc 0
Nw200 wch wg wch wch nmos_lvt l=200n nfin=10
Nk20 0 k20 0 0 nmos_lvt l=20n nfin=10
Nk40 0 k40 0 0 nmos_lvt l=40n nfin=10
Nk80 0 k80 0 0 nmos_lvt l=80n nfin=10
Nk200 0 k200 0 0 nmos_lvt l=200n nfin=10

.control
let w = 2*pi*1e9
* .ac, capacitance in fF from the gate current's imaginary part
foreach v 100 125 150 175 200 225 250 275 300 325 350 375 400 425 450 475 500 525 550 575 600 625 650 675
  let vv = $v/1000
  alter vctl dc = $&vv
  ac lin 1 1g 1g
  foreach d slvt20_ slvt40_ slvt80_ lvt20_ lvt40_ lvt80_ rvt40_ rvt80_ sram40_ sram80_
    let c = -imag(i(vg_$d))/w*1e15
    echo "ac_$d$v = $&c"
  end
  destroy all
end
alter vk20_ dc = -0.1
alter vk40_ dc = -0.1
alter vk80_ dc = -0.1
alter vk200_ dc = -0.1
ac lin 1 1g 1g
foreach d 20_ 40_ 80_ 200_
  let c = -imag(i(vk$d))/w*1e15
  echo "kit_ac_dep_l$d = $&c"
end
destroy all
alter vk20_ dc = 0.8
alter vk40_ dc = 0.8
alter vk80_ dc = 0.8
alter vk200_ dc = 0.8
ac lin 1 1g 1g
foreach d 20_ 40_ 80_ 200_
  let c = -imag(i(vk$d))/w*1e15
  echo "kit_ac_inv_l$d = $&c"
end
destroy all
* transient: vctrl ramps at 50 mV/ns (gate held), the kit check's gate at 50 mV/ns
alter vctl dc = 0
alter vk20_ dc = -0.1
alter vk40_ dc = -0.1
alter vk80_ dc = -0.1
alter vk200_ dc = -0.1
tran 2p 20n
foreach d slvt20_ slvt40_ slvt80_ lvt20_ lvt40_ lvt80_ rvt40_ rvt80_ sram40_ sram80_
  let cv = i(vg_$d)/50e6*1e15
  foreach v 100 125 150 175 200 225 250 275 300 325 350 375 400 425 450 475 500 525 550 575 600 625 650 675
    let t = $v/50e9
    meas tran c find cv at=$&t
    echo "tr_$d$v = $&c"
  end
end
foreach d 20_ 40_ 80_ 200_
  let cv = -i(vk$d)/50e6*1e15
  meas tran c find cv at=0.3n
  echo "kit_tr_dep_l$d = $&c"
  meas tran c find cv at=17.9n
  echo "kit_tr_inv_l$d = $&c"
end
let cv = i(vwg)/50e6*1e15
meas tran c find cv at=0.3n
echo "wrong_terminal_l200_start = $&c"
meas tran c find cv at=17.9n
echo "wrong_terminal_l200_end = $&c"
echo bench_end
.endc
.end
