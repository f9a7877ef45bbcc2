* level shifters

* 1.2 V to vdd, static, complementary outputs
.subckt level_up vdd vdd_digital vss in out_h out_hb

* input complement on the thin-oxide supply
XMI1 inb in vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; l=0.2u balances channel and gate leakage at ff_hot
XMI2 inb in vdd_digital vdd_digital sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for equal edges

* cross-coupled latch
* The pull-downs are wide because at 1.08 V, ss, -40 C they get only a few hundred mV of overdrive
* against pmos loads that see the full vdd; the long pmos loads keep the ratio safe.
XMN1 na in vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; strong pull-down for 1.08 V gate drive
XMN2 nb inb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; strong pull-down for 1.08 V gate drive
XMP1 na nb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak load, long l
XMP2 nb na vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak load, long l

* output buffers
XMO1 out_h na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a few gates
XMO2 out_h na vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives a few gates
XMO3 out_hb nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a few gates
XMO4 out_hb nb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives a few gates
.ends level_up

* vdd to 1.2 V, thick-oxide inverters on the low supply
.subckt level_down vdd_digital vss in out
XMD1 outb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate takes vdd
XMD2 outb in vdd_digital vdd_digital sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate takes vdd
XMD3 out outb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the synchroniser input
XMD4 out outb vdd_digital vdd_digital sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the synchroniser input
.ends level_down

.subckt level_shift vdd vdd_digital vss pd pre samp osten cfsh cfon g0 g1 bias_ok_h
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok

* up shifters
Xpd vdd vdd_digital vss pd pd_h pd_hb level_up
Xpre vdd vdd_digital vss pre pre_h pre_hb level_up
Xsamp vdd vdd_digital vss samp samp_h samp_hb level_up
Xosten vdd vdd_digital vss osten osten_h osten_hb level_up
Xcfsh vdd vdd_digital vss cfsh cfsh_h cfsh_hb level_up
Xcfon vdd vdd_digital vss cfon cfon_h cfon_hb level_up
Xg0 vdd vdd_digital vss g0 g0_h g0_hb level_up
Xg1 vdd vdd_digital vss g1 g1_h g1_hb level_up

* down shifter
Xbias_ok vdd_digital vss bias_ok_h bias_ok level_down
.ends level_shift
