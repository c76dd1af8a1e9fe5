* eskewsampler channel

.subckt esk_ch INP INN S OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VBP VBU EN VDD VSS

* sampling switches
* L is 0.2 um, not the minimum. Below it the threshold rises steeply at ss_cold, and
* above it the gate area grows faster than the on-resistance falls. The drain, with
* the inner diffusions of the four fingers, faces the hold node.
XMSP HP S INP VSS sg13_lv_nmos w=16u l=0.2u ng=4
XMSN HN S INN VSS sg13_lv_nmos w=16u l=0.2u ng=4

* hold capacitors, top plate on the hold node
XCP HP VSS cap_cmim w=8.06u l=8.06u
XCN HN VSS cap_cmim w=8.06u l=8.06u

* hold buffers
XSFP HP SP OUTP VBP EN VDD VSS esk_sf
XSFN HN SN OUTN VBP EN VDD VSS esk_sf

* offset trim
XDAC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SP SN VBU EN VDD VSS esk_tdac

.ends esk_ch
