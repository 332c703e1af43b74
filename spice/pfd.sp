.subckt pfd REF FB HOLD UP UPB DN DNB PERR VDD VSS

* input buffers, equal load on both sides
Np_refb refb REF VDD VDD pmos_lvt l=20n nfin=2 $ one gate load on ref pin
Nn_refb refb REF VSS VSS nmos_lvt l=20n nfin=2
Np_refi refi refb VDD VDD pmos_lvt l=20n nfin=2 $ drives both flop stages
Nn_refi refi refb VSS VSS nmos_lvt l=20n nfin=2
Np_refp refp refb VDD VDD pmos_lvt l=20n nfin=1 $ perr clock tap
Nn_refp refp refb VSS VSS nmos_lvt l=20n nfin=1
Np_fbb fbb FB VDD VDD pmos_lvt l=20n nfin=2
Nn_fbb fbb FB VSS VSS nmos_lvt l=20n nfin=2
Np_fbi fbi fbb VDD VDD pmos_lvt l=20n nfin=2
Nn_fbi fbi fbb VSS VSS nmos_lvt l=20n nfin=2
Np_fbp fbp fbb VDD VDD pmos_lvt l=20n nfin=1 $ dummy, matches refp
Nn_fbp fbp fbb VSS VSS nmos_lvt l=20n nfin=1
Cw_refb refb VSS {cwire}
Cw_refi refi VSS {cwire}
Cw_refp refp VSS {cwire}
Cw_fbb fbb VSS {cwire}
Cw_fbi fbi VSS {cwire}
Cw_fbp fbp VSS {cwire}

* phase flops
Xup refi rst yu qu VDD VSS pfd_flop
Xdn fbi rst yd qd VDD VSS pfd_flop
Cw_yu yu VSS {cwire}
Cw_yd yd VSS {cwire}
Cw_qu qu VSS {cwire}
Cw_qd qd VSS {cwire}

* outputs steer the pump make before break, so its source nodes never float
* each side's window opens and closes through the same kinds of stage: the up side's set goes through yub,
* yuc and yud, its reset through yub and yuc; the dn side's set through ydb and ydc, its reset through ydb.
* inverter pairs with complementary outputs (the first design) let ns fall 0.15 to 0.22 v at each edge, and
* the dn pair conducted up to 1.7 ps longer than the up pair at ff -40 c

* up pair, cross-coupled nors: upb falls before up rises, up falls before upb rises
Np_yub yub yu VDD VDD pmos_lvt l=20n nfin=2 $ yu carries the same load as yd
Nn_yub yub yu VSS VSS nmos_lvt l=20n nfin=2
Np_yuc yuc yub VDD VDD pmos_lvt l=20n nfin=2
Nn_yuc yuc yub VSS VSS nmos_lvt l=20n nfin=2
Np_yud yud yuc VDD VDD pmos_lvt l=20n nfin=2
Nn_yud yud yuc VSS VSS nmos_lvt l=20n nfin=2
Np_xub xub yub VDD VDD pmos_lvt l=20n nfin=2 $ dummy, yub loaded as ydb
Nn_xub xub yub VSS VSS nmos_lvt l=20n nfin=4
Np_xud xud yud VDD VDD pmos_lvt l=20n nfin=2 $ dummy, yud loaded as yuc
Nn_xud xud yud VSS VSS nmos_lvt l=20n nfin=2
Np_ua1 ua1 yuc VDD VDD pmos_lvt l=20n nfin=5 $ one fin over ub: centres the zero-skew charge
Np_ua2 UP UPB ua1 VDD pmos_lvt l=20n nfin=4 $ series pair, twice the nmos
Nn_ua1 UP yuc VSS VSS nmos_lvt l=20n nfin=2 $ 0.5 fF pump switch load
Nn_ua2 UP UPB VSS VSS nmos_lvt l=20n nfin=2
Np_ub1 ub1 yud VDD VDD pmos_lvt l=20n nfin=4
Np_ub2 UPB UP ub1 VDD pmos_lvt l=20n nfin=4
Nn_ub1 UPB yud VSS VSS nmos_lvt l=20n nfin=2
Nn_ub2 UPB UP VSS VSS nmos_lvt l=20n nfin=2

* dn pair, cross-coupled nands: dn rises before dnb falls, dnb rises before dn falls
Np_ydb ydb yd VDD VDD pmos_lvt l=20n nfin=2
Nn_ydb ydb yd VSS VSS nmos_lvt l=20n nfin=2
Np_ydc ydc ydb VDD VDD pmos_lvt l=20n nfin=2
Nn_ydc ydc ydb VSS VSS nmos_lvt l=20n nfin=2
Np_xdc xdc ydc VDD VDD pmos_lvt l=20n nfin=2 $ dummy, ydc loaded as yuc
Nn_xdc xdc ydc VSS VSS nmos_lvt l=20n nfin=2
Np_da1 DN ydc VDD VDD pmos_lvt l=20n nfin=2
Np_da2 DN DNB VDD VDD pmos_lvt l=20n nfin=2
Nn_da1 DN ydc da1 VSS nmos_lvt l=20n nfin=4 $ series pair, twice the pmos
Nn_da2 da1 DNB VSS VSS nmos_lvt l=20n nfin=4
Np_db1 DNB ydb VDD VDD pmos_lvt l=20n nfin=2
Np_db2 DNB DN VDD VDD pmos_lvt l=20n nfin=2
Nn_db1 DNB ydb db1 VSS nmos_lvt l=20n nfin=4
Nn_db2 db1 DN VSS VSS nmos_lvt l=20n nfin=4
Cw_yub yub VSS {cwire}
Cw_ydb ydb VSS {cwire}
Cw_yuc yuc VSS {cwire}
Cw_yud yud VSS {cwire}
Cw_ydc ydc VSS {cwire}
Cw_xub xub VSS {cwire}
Cw_xud xud VSS {cwire}
Cw_xdc xdc VSS {cwire}
Cw_ua1 ua1 VSS {cwire}
Cw_ub1 ub1 VSS {cwire}
Cw_da1 da1 VSS {cwire}
Cw_db1 db1 VSS {cwire}
Cw_up UP VSS {cwire}
Cw_upb UPB VSS {cwire}
Cw_dn DN VSS {cwire}
Cw_dnb DNB VSS {cwire}

* reset: both set, delayed, or hold
Np_and1 and1 yu VDD VDD pmos_lvt l=20n nfin=2 $ nor of both set nodes
Np_and2 both yd and1 VDD pmos_lvt l=20n nfin=2
Nn_and1 both yu VSS VSS nmos_lvt l=20n nfin=1
Nn_and2 both yd VSS VSS nmos_lvt l=20n nfin=1
Np_rd1 rd1 both VDD VDD pmos_lvt l=40n nfin=1 $ reset delay, long channel
Nn_rd1 rd1 both VSS VSS nmos_lvt l=40n nfin=1
Np_rd2 rd2 rd1 VDD VDD pmos_lvt l=40n nfin=1
Nn_rd2 rd2 rd1 VSS VSS nmos_lvt l=40n nfin=1
Np_rd3 rd3 rd2 VDD VDD pmos_lvt l=20n nfin=1
Nn_rd3 rd3 rd2 VSS VSS nmos_lvt l=20n nfin=1
Np_holdb holdb HOLD VDD VDD pmos_lvt l=20n nfin=1
Nn_holdb holdb HOLD VSS VSS nmos_lvt l=20n nfin=1
Np_rst1 rst rd3 VDD VDD pmos_lvt l=20n nfin=2 $ drives four reset gates
Np_rst2 rst holdb VDD VDD pmos_lvt l=20n nfin=2
Nn_rst1 rst rd3 nrst VSS nmos_lvt l=20n nfin=2
Nn_rst2 nrst holdb VSS VSS nmos_lvt l=20n nfin=2
Cw_and1 and1 VSS {cwire}
Cw_both both VSS {cwire}
Cw_rd1 rd1 VSS {cwire}
Cd_rd1 rd1 VSS {0.5f*cscale}
Cw_rd2 rd2 VSS {cwire}
Cw_rd3 rd3 VSS {cwire}
Cw_holdb holdb VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_nrst nrst VSS {cwire}

* error sample: up or dn at ref + 150 ps
Np_ne1 ne1 qu VDD VDD pmos_lvt l=20n nfin=1
Np_ne2 noerr qd ne1 VDD pmos_lvt l=20n nfin=1
Nn_ne1 noerr qu VSS VSS nmos_lvt l=20n nfin=1
Nn_ne2 noerr qd VSS VSS nmos_lvt l=20n nfin=1
Np_rc1 rc1 refp VDD VDD pmos_lvt l=20n nfin=1
Nn_rc1 rc1 refp VSS VSS nmos_lvt l=20n nfin=1
Np_rc2 rc2 rc1 VDD VDD pmos_lvt l=40n nfin=1 $ 3.5 fF each, sample ~200 ps after ref
Nn_rc2 rc2 rc1 VSS VSS nmos_lvt l=40n nfin=1
Np_rc3 rc3 rc2 VDD VDD pmos_lvt l=40n nfin=1
Nn_rc3 rc3 rc2 VSS VSS nmos_lvt l=40n nfin=1
Np_rc4 rc4 rc3 VDD VDD pmos_lvt l=40n nfin=1
Nn_rc4 rc4 rc3 VSS VSS nmos_lvt l=40n nfin=1
Np_rc5 rc5 rc4 VDD VDD pmos_lvt l=20n nfin=1
Nn_rc5 rc5 rc4 VSS VSS nmos_lvt l=20n nfin=1
Cd_rc2 rc2 VSS {3.5f*cscale}
Cd_rc3 rc3 VSS {3.5f*cscale}
Cd_rc4 rc4 VSS {1f*cscale}
Xsa noerr rc4 rc5 sa_q sa_qb VDD VSS pfd_dff
Cw_ne1 ne1 VSS {cwire}
Cw_noerr noerr VSS {cwire}
Cw_rc1 rc1 VSS {cwire}
Cw_rc2 rc2 VSS {cwire}
Cw_rc3 rc3 VSS {cwire}
Cw_rc4 rc4 VSS {cwire}
Cw_rc5 rc5 VSS {cwire}
Cw_sa_q sa_q VSS {cwire}
Cw_sa_qb sa_qb VSS {cwire}

* error sample: dn delayed 150 ps at the ref edge
Np_du1 du1 qu VDD VDD pmos_lvt l=40n nfin=1 $ dummy, matches dn delay input
Nn_du1 du1 qu VSS VSS nmos_lvt l=40n nfin=1
Np_dd1 dd1 qd VDD VDD pmos_lvt l=40n nfin=1 $ 2 fF each, dn ~145 ps late
Nn_dd1 dd1 qd VSS VSS nmos_lvt l=40n nfin=1
Np_dd2 dd2 dd1 VDD VDD pmos_lvt l=40n nfin=1
Nn_dd2 dd2 dd1 VSS VSS nmos_lvt l=40n nfin=1
Np_dd3 dd3 dd2 VDD VDD pmos_lvt l=40n nfin=1
Nn_dd3 dd3 dd2 VSS VSS nmos_lvt l=40n nfin=1
Np_dd4 dd4 dd3 VDD VDD pmos_lvt l=20n nfin=1
Nn_dd4 dd4 dd3 VSS VSS nmos_lvt l=20n nfin=1
Cd_dd1 dd1 VSS {2f*cscale}
Cd_dd2 dd2 VSS {2f*cscale}
Cd_dd3 dd3 VSS {2f*cscale}
Np_rpb refpb refp VDD VDD pmos_lvt l=20n nfin=1
Nn_rpb refpb refp VSS VSS nmos_lvt l=20n nfin=1
Xsb dd4 refp refpb sb_q sb_qb VDD VSS pfd_dff
Cw_du1 du1 VSS {cwire}
Cw_dd1 dd1 VSS {cwire}
Cw_dd2 dd2 VSS {cwire}
Cw_dd3 dd3 VSS {cwire}
Cw_dd4 dd4 VSS {cwire}
Cw_refpb refpb VSS {cwire}
Cw_sb_q sb_q VSS {cwire}
Cw_sb_qb sb_qb VSS {cwire}

* perr = error at ref + 150 ps or early dn
Np_pe1 PERR sa_q VDD VDD pmos_lvt l=20n nfin=2 $ drives the logic input
Np_pe2 PERR sb_qb VDD VDD pmos_lvt l=20n nfin=2
Nn_pe1 PERR sa_q npe VSS nmos_lvt l=20n nfin=2
Nn_pe2 npe sb_qb VSS VSS nmos_lvt l=20n nfin=2
Cw_npe npe VSS {cwire}
Cw_perr PERR VSS {cwire}

.ends pfd

* set on the rising clock edge, reset while rst is high; x and y are held by weak keepers
.subckt pfd_flop CK RST Y Q VDD VSS
Np_x1 xa RST VDD VDD pmos_lvt l=20n nfin=2
Np_x2 x CK xa VDD pmos_lvt l=20n nfin=2
Nn_x1 x RST VSS VSS nmos_lvt l=20n nfin=2 $ beats the x keeper
Np_xk x Y VDD VDD pmos_lvt l=60n nfin=1 $ weak keeper
Nn_xk1 x Y xk VSS nmos_lvt l=60n nfin=1 $ weak keeper, off while x precharges
Nn_xk2 xk CK VSS VSS nmos_lvt l=60n nfin=1
Np_y Y x VDD VDD pmos_lvt l=20n nfin=2
Nn_y1 Y CK ya VSS nmos_lvt l=20n nfin=2
Nn_y2 ya x VSS VSS nmos_lvt l=20n nfin=2
Np_yk Y Q VDD VDD pmos_lvt l=60n nfin=1 $ weak keeper
Nn_yk Y Q VSS VSS nmos_lvt l=60n nfin=1 $ weak keeper
Np_q Q Y VDD VDD pmos_lvt l=20n nfin=1
Nn_q Q Y VSS VSS nmos_lvt l=20n nfin=1
Cw_xa xa VSS {cwire}
Cw_x x VSS {cwire}
Cw_ya ya VSS {cwire}
Cw_xk xk VSS {cwire}
.ends pfd_flop

* static master-slave flop, rising edge
.subckt pfd_dff D CK CKB Q QB VDD VSS
Nn_mi m CKB D VSS nmos_lvt l=20n nfin=1
Np_mi m CK D VDD pmos_lvt l=20n nfin=1
Np_m mb m VDD VDD pmos_lvt l=20n nfin=1
Nn_m mb m VSS VSS nmos_lvt l=20n nfin=1
Np_mf mf mb VDD VDD pmos_lvt l=20n nfin=1
Nn_mf mf mb VSS VSS nmos_lvt l=20n nfin=1
Nn_mfg m CK mf VSS nmos_lvt l=20n nfin=1
Np_mfg m CKB mf VDD pmos_lvt l=20n nfin=1
Nn_si s CK mb VSS nmos_lvt l=20n nfin=1
Np_si s CKB mb VDD pmos_lvt l=20n nfin=1
Np_s Q s VDD VDD pmos_lvt l=20n nfin=1
Nn_s Q s VSS VSS nmos_lvt l=20n nfin=1
Np_sf QB Q VDD VDD pmos_lvt l=20n nfin=1
Nn_sf QB Q VSS VSS nmos_lvt l=20n nfin=1
Nn_sfg s CKB QB VSS nmos_lvt l=20n nfin=1
Np_sfg s CK QB VDD pmos_lvt l=20n nfin=1
Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_mf mf VSS {cwire}
Cw_s s VSS {cwire}
.ends pfd_dff
