* esk_pair: two adjacent channels with their drivers

.include esk_ch.spice

.subckt esk_pair INP INN CK CKB TIN TPREV CLRA RST RSTB TA TB OUTPA OUTNA OUTPB OUTNB
+ TRIMA0 TRIMA1 TRIMA2 TRIMA3 TRIMA4 TRIMA5 TRIMA6
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6
+ VBP VBU EN VDD VSS

* drivers
xdrva CK CKB TIN TPREV CLRA RST RSTB TA SA VDD VSS esk_drv
xdrvb CK CKB TA TA RST RST RSTB TB SB VDD VSS esk_drv

* channels
xcha INP INN SA OUTPA OUTNA TRIMA0 TRIMA1 TRIMA2 TRIMA3 TRIMA4 TRIMA5 TRIMA6 VBP VBU EN VDD VSS esk_ch
xchb INP INN SB OUTPB OUTNB TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 VBP VBU EN VDD VSS esk_ch

.ends esk_pair
