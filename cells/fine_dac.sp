* ---------------------------------------------------------------------------
* fine_dac.sp : 6-bit fine current, summed at vss, returned to vr
* ---------------------------------------------------------------------------
.subckt fine_dac fine5 fine4 fine3 fine2 fine1 fine0 track vbp vr vdd vss

* ===========================================================================
* Bit inverters
* ===========================================================================
Np_inv5  bitb5 fine5 vdd vdd pmos_lvt  nfin=16 l=21n  $ sized to its switch gate, edge near 15 ps
Nn_inv5  bitb5 fine5 vss vss nmos_lvt  nfin=16 l=21n  $ sized with the pull-up
Np_inv4  bitb4 fine4 vdd vdd pmos_lvt  nfin=8  l=21n  $ sized to its switch gate
Nn_inv4  bitb4 fine4 vss vss nmos_lvt  nfin=8  l=21n  $ sized with the pull-up
Np_inv3  bitb3 fine3 vdd vdd pmos_lvt  nfin=4  l=21n  $ sized to its switch gate
Nn_inv3  bitb3 fine3 vss vss nmos_lvt  nfin=4  l=21n  $ sized with the pull-up
Np_inv2  bitb2 fine2 vdd vdd pmos_lvt  nfin=2  l=21n  $ sized to its switch gate
Nn_inv2  bitb2 fine2 vss vss nmos_lvt  nfin=2  l=21n  $ sized with the pull-up
Np_inv1  bitb1 fine1 vdd vdd pmos_lvt  nfin=1  l=21n  $ minimum
Nn_inv1  bitb1 fine1 vss vss nmos_lvt  nfin=1  l=21n  $ minimum
Np_inv0  bitb0 fine0 vdd vdd pmos_lvt  nfin=1  l=21n  $ minimum
Nn_inv0  bitb0 fine0 vss vss nmos_lvt  nfin=1  l=21n  $ minimum
Np_invt  trackb track vdd vdd pmos_lvt nfin=2  l=21n  $ drives the bypass gate
Nn_invt  trackb track vss vss nmos_lvt nfin=2  l=21n  $ sized with the pull-up

* ===========================================================================
* Binary fingers from vbp
* ===========================================================================
* Same fin and length as the vbp diode, so an LSB is one I_unit fin (1 uA at tt, 25 C)
* at every corner. The drains sit one NMOS VGS above vss, well clear of the knee.
Np_fin5  fdrain5 vbp vdd vdd pmos_lvt nfin=32 l=42n  $ 32 LSB
Np_fin4  fdrain4 vbp vdd vdd pmos_lvt nfin=16 l=42n  $ 16 LSB
Np_fin3  fdrain3 vbp vdd vdd pmos_lvt nfin=8  l=42n  $ 8 LSB
Np_fin2  fdrain2 vbp vdd vdd pmos_lvt nfin=4  l=42n  $ 4 LSB
Np_fin1  fdrain1 vbp vdd vdd pmos_lvt nfin=2  l=42n  $ 2 LSB
Np_fin0  fdrain0 vbp vdd vdd pmos_lvt nfin=1  l=42n  $ 1 LSB
Np_offset sum    vbp vdd vdd pmos_lvt nfin=8  l=42n  $ 8 LSB always on, keeps the summing mirror fast at code 0

* steering, the dumped current goes through a replica of the summing diode
Np_on5   sum  bitb5 fdrain5 vdd pmos_slvt nfin=128 l=21n  $ four times its finger, the source sits only 0.3 to 0.4 V above the gate
Np_off5  dump fine5 fdrain5 vdd pmos_slvt nfin=128 l=21n  $ matched to Np_on5
Np_on4   sum  bitb4 fdrain4 vdd pmos_slvt nfin=64  l=21n  $ four times its finger, the source sits only 0.3 to 0.4 V above the gate
Np_off4  dump fine4 fdrain4 vdd pmos_slvt nfin=64  l=21n  $ matched to Np_on4
Np_on3   sum  bitb3 fdrain3 vdd pmos_slvt nfin=32  l=21n  $ four times its finger, the source sits only 0.3 to 0.4 V above the gate
Np_off3  dump fine3 fdrain3 vdd pmos_slvt nfin=32  l=21n  $ matched to Np_on3
Np_on2   sum  bitb2 fdrain2 vdd pmos_slvt nfin=16  l=21n  $ four times its finger, the source sits only 0.3 to 0.4 V above the gate
Np_off2  dump fine2 fdrain2 vdd pmos_slvt nfin=16  l=21n  $ matched to Np_on2
Np_on1   sum  bitb1 fdrain1 vdd pmos_slvt nfin=8   l=21n  $ four times its finger, the source sits only 0.3 to 0.4 V above the gate
Np_off1  dump fine1 fdrain1 vdd pmos_slvt nfin=8   l=21n  $ matched to Np_on1
Np_on0   sum  bitb0 fdrain0 vdd pmos_slvt nfin=4   l=21n  $ four times its finger, the source sits only 0.3 to 0.4 V above the gate
Np_off0  dump fine0 fdrain0 vdd pmos_slvt nfin=4   l=21n  $ matched to Np_on0

* ===========================================================================
* Summing mirror at vss and gate filter
* ===========================================================================
Nn_dump   dump dump vss vss nmos_slvt nfin=16 l=42n  $ same as Nn_sum, so the finger drains barely move when steered
Nn_sum    sum  sum  vss vss nmos_slvt nfin=16 l=42n  $ 0.5 to 4.4 uA/fin, few fins keep the gate leakage low
Rfilt     sum  gate {5meg*rfac}                      $ 0.5 us with Cfilt and the Nn_out gate
Cfilt     gate vss  {100f*cfac}                      $ small, so the bypassed gate still follows a code within 0.5 ns
Nn_bypass sum  trackb gate vss nmos_lvt nfin=16 l=21n $ shorts Rfilt while track is low; a narrower one left Cfilt a 1 ns lag
Nn_bydum  gate track gate vss nmos_lvt nfin=8 l=21n  $ half-size dummy takes back the bypass channel charge when track rises
Nn_out    ret  gate vss vss nmos_slvt nfin=76 l=42n  $ 4.75:1, an LSB returns 4.75 uA into vr, 5 % under 5:1 so the fastest band at ff, -40 C keeps its step under 0.2 %; its gate leakage through Rfilt sets the step when track rises

* ===========================================================================
* Return to vr
* ===========================================================================
* The copy sits on vr beside the header at the header's own density, so the
* fine current sees the same drain voltage as the unit current it adds to.
Np_ret_d  ret  ret  vdd vdd pmos_lvt nfin=360 l=42n  $ about 1 uA/fin at full scale, like Np_head
Np_ret    vr   ret  vdd vdd pmos_lvt nfin=360 l=42n  $ 1:1 into vr

* ===========================================================================
* Wire load
* ===========================================================================
Csum      sum      vss {cwire*cfac}  $ wire estimate
Cdump     dump     vss {cwire*cfac}  $ wire estimate
Cgate     gate     vss {cwire*cfac}  $ wire estimate
Cret      ret      vss {cwire*cfac}  $ wire estimate
Cvr       vr       vss {cwire*cfac}  $ wire estimate
Ctrackb   trackb   vss {cwire*cfac}  $ wire estimate
Cbitb5    bitb5    vss {cwire*cfac}  $ wire estimate
Cbitb4    bitb4    vss {cwire*cfac}  $ wire estimate
Cbitb3    bitb3    vss {cwire*cfac}  $ wire estimate
Cbitb2    bitb2    vss {cwire*cfac}  $ wire estimate
Cbitb1    bitb1    vss {cwire*cfac}  $ wire estimate
Cbitb0    bitb0    vss {cwire*cfac}  $ wire estimate
Cfdrain5  fdrain5  vss {cwire*cfac}  $ wire estimate
Cfdrain4  fdrain4  vss {cwire*cfac}  $ wire estimate
Cfdrain3  fdrain3  vss {cwire*cfac}  $ wire estimate
Cfdrain2  fdrain2  vss {cwire*cfac}  $ wire estimate
Cfdrain1  fdrain1  vss {cwire*cfac}  $ wire estimate
Cfdrain0  fdrain0  vss {cwire*cfac}  $ wire estimate
.ends fine_dac
