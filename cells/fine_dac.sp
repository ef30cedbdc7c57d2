* ---------------------------------------------------------------------------
* fine_dac.sp : 6-bit fine current into the ring supply
* ---------------------------------------------------------------------------
.subckt fine_dac fine5 fine4 fine3 fine2 fine1 fine0 track vbp vr vdd

* bit inverters, vdd to vr
Np_inv5  bitb5 fine5 vdd vdd pmos_lvt  nfin=16 l=21n  $ sized to its switch gate, edge near 15 ps
Nn_inv5  bitb5 fine5 vr  vr  nmos_lvt  nfin=16 l=21n  $ low level at vr, sized with the pull-up
Np_inv4  bitb4 fine4 vdd vdd pmos_lvt  nfin=8  l=21n  $ sized to its switch gate, edge near 15 ps
Nn_inv4  bitb4 fine4 vr  vr  nmos_lvt  nfin=8  l=21n  $ low level at vr, sized with the pull-up
Np_inv3  bitb3 fine3 vdd vdd pmos_lvt  nfin=4  l=21n  $ sized to its switch gate, edge near 15 ps
Nn_inv3  bitb3 fine3 vr  vr  nmos_lvt  nfin=4  l=21n  $ low level at vr, sized with the pull-up
Np_inv2  bitb2 fine2 vdd vdd pmos_lvt  nfin=2  l=21n  $ sized to its switch gate, edge near 15 ps
Nn_inv2  bitb2 fine2 vr  vr  nmos_lvt  nfin=2  l=21n  $ low level at vr, sized with the pull-up
Np_inv1  bitb1 fine1 vdd vdd pmos_lvt  nfin=1  l=21n  $ sized to its switch gate, edge near 15 ps
Nn_inv1  bitb1 fine1 vr  vr  nmos_lvt  nfin=1  l=21n  $ low level at vr, sized with the pull-up
Np_inv0  bitb0 fine0 vdd vdd pmos_lvt  nfin=1  l=21n  $ sized to its switch gate, edge near 15 ps
Nn_inv0  bitb0 fine0 vr  vr  nmos_lvt  nfin=1  l=21n  $ low level at vr, sized with the pull-up

* binary fingers from vbp
Np_fin5  fdrain5 vbp vdd vdd pmos_lvt nfin=32 l=280n  $ 6.7 times the unit length, about I_unit / 7 a fin, 32 LSB
Np_fin4  fdrain4 vbp vdd vdd pmos_lvt nfin=16 l=280n  $ 6.7 times the unit length, about I_unit / 7 a fin, 16 LSB
Np_fin3  fdrain3 vbp vdd vdd pmos_lvt nfin=8  l=280n  $ 6.7 times the unit length, about I_unit / 7 a fin, 8 LSB
Np_fin2  fdrain2 vbp vdd vdd pmos_lvt nfin=4  l=280n  $ 6.7 times the unit length, about I_unit / 7 a fin, 4 LSB
Np_fin1  fdrain1 vbp vdd vdd pmos_lvt nfin=2  l=280n  $ 6.7 times the unit length, about I_unit / 7 a fin, 2 LSB
Np_fin0  fdrain0 vbp vdd vdd pmos_lvt nfin=1  l=280n  $ 6.7 times the unit length, about I_unit / 7 a fin, 1 LSB
Np_offset sum     vbp vdd vdd pmos_lvt nfin=8  l=280n  $ 8 LSB always on, keeps the summing mirror fast at code 0

* steering, the dumped current goes through a replica of the summing diode
Np_on5   sum  bitb5 fdrain5 vdd pmos_slvt nfin=128 l=21n  $ four times its finger, the gate only falls to vr
Np_off5  dump fine5 fdrain5 vdd pmos_slvt nfin=32 l=21n  $ scaled with its finger
Np_on4   sum  bitb4 fdrain4 vdd pmos_slvt nfin=64  l=21n  $ four times its finger, the gate only falls to vr
Np_off4  dump fine4 fdrain4 vdd pmos_slvt nfin=16 l=21n  $ scaled with its finger
Np_on3   sum  bitb3 fdrain3 vdd pmos_slvt nfin=32  l=21n  $ four times its finger, the gate only falls to vr
Np_off3  dump fine3 fdrain3 vdd pmos_slvt nfin=8  l=21n  $ scaled with its finger
Np_on2   sum  bitb2 fdrain2 vdd pmos_slvt nfin=16  l=21n  $ four times its finger, the gate only falls to vr
Np_off2  dump fine2 fdrain2 vdd pmos_slvt nfin=4  l=21n  $ scaled with its finger
Np_on1   sum  bitb1 fdrain1 vdd pmos_slvt nfin=8   l=21n  $ four times its finger, the gate only falls to vr
Np_off1  dump fine1 fdrain1 vdd pmos_slvt nfin=2  l=21n  $ scaled with its finger
Np_on0   sum  bitb0 fdrain0 vdd pmos_slvt nfin=4   l=21n  $ four times its finger, the gate only falls to vr
Np_off0  dump fine0 fdrain0 vdd pmos_slvt nfin=1  l=21n  $ scaled with its finger

* summing mirror and gate filter
Nn_dump   dump dump vr  vr  nmos_slvt nfin=256 l=42n  $ same as Nn_sum, so the finger drains barely move when steered
Nn_sum    sum  sum  vr  vr  nmos_slvt nfin=256 l=42n  $ subthreshold, keeps the finger drains low
Rfilt     sum  gate {10meg*rfac}                      $ 0.5 us with Cfilt and the output gate (250 ns at 5 MOhm, fine_dac testbench)
Cfilt     gate vr   {20f*cfac}                        $ half the filter capacitance, the rest is Nn_out gate
Np_bypass sum  track gate vdd pmos_lvt nfin=4 l=21n   $ shorts Rfilt while track is low
Nn_out    drop gate vr  vr  nmos_slvt nfin=768 l=42n  $ 3:1, output LSB near 5 uA with the summed current
Np_drop   drop drop vdd vdd pmos_slvt nfin=1152 l=42n  $ brings Nn_out vds near Nn_sum, DIBL would bend the ratio with temperature

* wire load, returned to vdd because the block has no vss pin
Csum      sum      vdd {cwire*cfac}  $ wire estimate
Cdump     dump     vdd {cwire*cfac}  $ wire estimate
Cgate     gate     vdd {cwire*cfac}  $ wire estimate
Cdrop     drop     vdd {cwire*cfac}  $ wire estimate
Cvr       vr       vdd {cwire*cfac}  $ wire estimate
Cbitb5    bitb5    vdd {cwire*cfac}  $ wire estimate
Cbitb4    bitb4    vdd {cwire*cfac}  $ wire estimate
Cbitb3    bitb3    vdd {cwire*cfac}  $ wire estimate
Cbitb2    bitb2    vdd {cwire*cfac}  $ wire estimate
Cbitb1    bitb1    vdd {cwire*cfac}  $ wire estimate
Cbitb0    bitb0    vdd {cwire*cfac}  $ wire estimate
Cfdrain5  fdrain5  vdd {cwire*cfac}  $ wire estimate
Cfdrain4  fdrain4  vdd {cwire*cfac}  $ wire estimate
Cfdrain3  fdrain3  vdd {cwire*cfac}  $ wire estimate
Cfdrain2  fdrain2  vdd {cwire*cfac}  $ wire estimate
Cfdrain1  fdrain1  vdd {cwire*cfac}  $ wire estimate
Cfdrain0  fdrain0  vdd {cwire*cfac}  $ wire estimate
.ends fine_dac
