* transconductor bias for the model's characterisation decks

* The ib sink stands for the bias block, as in the transconductor's own bench.
.subckt ibsink ib vss vdd
Iref vdd nref 10u
XMR nref nref vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS ib nref vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends ibsink
