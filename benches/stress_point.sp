stress, DC point of trim entry with 10.0 V forced

.include stress_setup.spice
.param code=16
.include benches/trim_state.spice

* The stopped pump has no DC path to its stage nodes, which hold the charge
* the pumping left. Start the solution from that latched state with PH1 high.
.nodeset v(xdut.xpump.n1)=4.2 v(xdut.xpump.n2)=6.3 v(xdut.xpump.n3)=8.4
+ v(xdut.xpump.a1)=4.2 v(xdut.xpump.a2)=6.3 v(xdut.xpump.a3)=8.4 v(xdut.xpump.a4)=10
+ v(xdut.xpump.b1)=2.1 v(xdut.xpump.b2)=4.2 v(xdut.xpump.b3)=6.3 v(xdut.xpump.b4)=8.4

.control
op

* DIVIDER RATIOS
* No current flows in the tap tree here. Code c selects tap 31 - c.
let ratio = v("xdut.xdiv.t[0]") / v(vout)
echo "result ratio31=$&ratio"
let ratio = v("xdut.xdiv.t[31]") / v(vout)
echo "result ratio0=$&ratio"
.endc

.include stress_probes.spice
.end
