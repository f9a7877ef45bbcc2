* hold capacitor pair

.subckt hold_cap hp hn vss

* positive hold node
* four 5 pF squares for 20 pF; bottom plate to vss keeps the plate parasitic off the hold node
XCP1 hp vss cap_cmim w=57.7u l=57.7u
XCP2 hp vss cap_cmim w=57.7u l=57.7u
XCP3 hp vss cap_cmim w=57.7u l=57.7u
XCP4 hp vss cap_cmim w=57.7u l=57.7u

* negative hold node
XCN1 hn vss cap_cmim w=57.7u l=57.7u
XCN2 hn vss cap_cmim w=57.7u l=57.7u
XCN3 hn vss cap_cmim w=57.7u l=57.7u
XCN4 hn vss cap_cmim w=57.7u l=57.7u

.ends hold_cap
