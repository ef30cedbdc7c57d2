* ---------------------------------------------------------------------------
* frontend_stress.sp : small netlist for the device stress tests
* ---------------------------------------------------------------------------
.subckt other in out vdd vss
Nn_other  out in vss vss nmos_lvt nfin=1 l=21n
.ends other

.subckt hbinv ref gate_p gate_n vdd vss
* comment line with Nn_fake a b c d
Np_up     gate_p ref vboost vboost pmos_lvt nfin=2 l=21n  $ pull-up
Nn_down   gate_p ref
+         vss    vss nmos_lvt nfin=2 l=21n
Cboost    vboost vss 300f
Rstart    vdd vboost 1meg
.ends hbinv

.subckt empty a b
Rone a b 1k
.ends empty

.subckt open a b
Nn_one a b a b nmos_lvt nfin=1 l=21n
