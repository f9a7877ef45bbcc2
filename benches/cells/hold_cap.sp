hold capacitor pair, node capacitance

* The reference is four schematic units of the kit's cap_cmim at the same
* corner, so the figure is what the drawn pair adds to or loses from 20 pF.
Vp hp 0 dc {vdd/2} ac 1
Vn hn 0 dc {vdd/2} ac 0
X1 hp hn 0 hold_cap

Vr ref 0 dc {vdd/2} ac 1
XR1 ref 0 cap_cmim w=57.7u l=57.7u
XR2 ref 0 cap_cmim w=57.7u l=57.7u
XR3 ref 0 cap_cmim w=57.7u l=57.7u
XR4 ref 0 cap_cmim w=57.7u l=57.7u

.control
ac lin 1 100k 100k
let cp = -imag(i(vp))/(2*pi*100e3)*1e12
set cpval = "$&cp"
alter vp ac=0
alter vn ac=1
ac lin 1 100k 100k
let cn = -imag(i(vn))/(2*pi*100e3)*1e12
let cref = -imag(i(vr))/(2*pi*100e3)*1e12
let cp = $cpval
let devp = 100*abs(cp/cref - 1)
let devn = 100*abs(cn/cref - 1)
let dev = max(devp, devn)
let imbalance = 100*abs(cp - cn)/cref
echo "cp_pf = $&cp"
echo "cn_pf = $&cn"
echo "ref_pf = $&cref"
echo "deviation_pct = $&dev"
echo "imbalance_pct = $&imbalance"
.endc
.end
