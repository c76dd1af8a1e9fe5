* eskewsampler channel

.subckt esk_ch INP INN S OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VBP VBU EN VDD VSS

* sampling switches
* L is 0.2 um, not the minimum. Below it the threshold rises steeply at ss_cold, and
* above it the gate area grows faster than the on-resistance falls. The shared drain
* of the two fingers faces the hold node.
* W is 10 um, not wider, because the channel charge dumped on the hold node at the edge
* is a step that the follower must slew after it, and its Cgs drags the floating node
* along (H3 of the hold-node change -64 dBc at ff_hot, against -49 dBc at 16 um).
* Narrower, the on-resistance costs track linearity at ss_cold.
XMSP HP S INP VSS sg13_lv_nmos w=10u l=0.2u ng=2
XMSN HN S INN VSS sg13_lv_nmos w=10u l=0.2u ng=2

* cross-coupled replicas of the switches, held off
* Each switch couples its input to its hold node while off (0.42 fF a finger edge of its own
* metal in the extraction, 1.6 fF with the wiring), a 1.2 % feed-through that moved the held
* voltage by 6 mV peak to peak. A replica of the same size from the other input makes that
* coupling common mode.
XMDP HP VSS INN VSS sg13_lv_nmos w=10u l=0.2u ng=2
XMDN HN VSS INP VSS sg13_lv_nmos w=10u l=0.2u ng=2

* hold capacitors, top plate on the hold node
XCP HP VSS cap_cmim w=8.06u l=8.06u
XCN HN VSS cap_cmim w=8.06u l=8.06u

* hold buffers
XSFP HP SP OUTP VBP EN VDD VSS esk_sf
XSFN HN SN OUTN VBP EN VDD VSS esk_sf

* offset trim
XDAC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SP SN VBU EN VDD VSS esk_tdac

.ends esk_ch
