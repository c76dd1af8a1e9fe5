Sampling skew sensitivity
=========================

Written by `make skew-sensitivity` from benches/blocks/skew_sensitivity.sp (schematic). One
driver cell and its channel sample a 375 MHz differential tone near its zero crossing, twice,
on opposite slopes. Each MOS of the cell and both sampling switches take, one at a time, the
kit's mismatch parameters as steps (threshold, drawn length, mobility), and each hold
capacitor a scale step. The change of the held samples over the tracked slope gives the
change of the sampling instant. Each share is that sensitivity times the kit's own sigma for
the device's W and L, and the shares add as RMS. Devices whose share is under 0.01 ps are
left out of the device tables but counted in their group. The token flip-flop's devices take
the threshold step alone, and the kit's width term (4 nm) is not stepped. ps/% is per percent
of mobility or capacitance.

tt
--

CK to S 70.1 ps, S fall 90-10 16.9 ps, tracked slope 0.548 mV/ps at the hold nodes.

======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========
Device  W/L (um)   ps/mV    sigma Vth (mV)  ps/nm   sigma L (nm)  ps/%    sigma uo (%)  other                       share (ps)
======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========
XMTG1N  1.5/0.13   0.0026   8.83                                                                                    0.023     
XMTG2N  1.5/0.13   0.0034   8.83                                                                                    0.030     
XMTG2P  1.5/0.13   0.0036   4.98                                                                                    0.018     
XMNOR2  1.5/0.13   -0.0023  8.83            -0.005  2.0           0.021   1.132                                     0.032     
XMTG3N  5/0.13     -0.0007  4.84            0.009   2.0           0.001   0.620                                     0.018     
XMTG3P  5/0.13     0.0024   2.73            -0.015  2.0           -0.001  0.409                                     0.030     
XMDMN   4/0.13     0.0203   5.41            0.046   2.0           -0.105  0.693                                     0.161     
XMDMP   4/0.13     0.0023   3.05            0.007   2.0           -0.000  0.458                                     0.016     
XMDMKN  0.15/2     0.0022   7.12            0.000   2.0           -0.000  0.913                                     0.016     
XMTG4N  6/0.13     0.0622   4.42            0.004   2.0           -0.129  0.566                                     0.284     
XMTG4P  1.5/0.13   0.0092   4.98            0.016   2.0           -0.010  0.747                                     0.057     
XMDSKN  0.15/2     -0.0028  7.12            0.001   2.0           -0.001  0.913                                     0.020     
XMAN    2/0.13     0.0008   7.65            0.023   2.0           -0.005  0.981                                     0.046     
XMAP    12/0.13    0.0721   1.76            0.409   2.0           -0.187  0.264                                     0.830     
XMBN    20/0.13    0.0485   2.42            0.022   2.0           -0.096  0.310                                     0.129     
XMBP    8/0.13     -0.0018  2.16            0.067   2.0           -0.002  0.324                                     0.134     
XMSP    10/0.2     -0.0283  2.76            -0.032  2.0           0.092   0.354                                     0.106     
XMSN    10/0.2     -0.0280  2.76            -0.032  2.0           0.092   0.354                                     0.106     
XCP     8.06/8.06                                                                       -0.123 ps/%, sigma 0.124 %  0.015     
XCN     8.06/8.06                                                                       -0.122 ps/%, sigma 0.124 %  0.015     
======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========

===================================  ==============  ==========  ===============
Group                                Largest device  share (ps)  of variance (%)
===================================  ==============  ==========  ===============
token flip-flop and NOR              XMNOR2          0.055       0              
master latch and its gate (DMB, DM)  XMDMN           0.166       3              
slave gate and keeper (DS)           XMTG4N          0.291       10             
switch driver inverters (SB, S)      XMAP            0.852       84             
sampling switches                    XMSP            0.150       3              
hold capacitors                      XCP             0.021       0              
RMS sum (one channel's sigma)                        0.929       100            
===================================  ==============  ==========  ===============

The driver's groups give 0.92 ps against their budget line of 1.0 ps, and the switches and hold capacitors 0.15 ps against 0.6 ps. No step moved the shared CK edge by more than 0.021 ps.

The RMS over the eight channels of one die is 0.87 ps in the mean and at most 1.41 ps in 99 % of dice, against half the specification's limit, 1.0 ps.

ss_cold
-------

CK to S 111.4 ps, S fall 90-10 22.1 ps, tracked slope 0.612 mV/ps at the hold nodes.

======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========
Device  W/L (um)   ps/mV    sigma Vth (mV)  ps/nm   sigma L (nm)  ps/%    sigma uo (%)  other                       share (ps)
======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========
XMTMBN  1/0.13     -0.0016  10.82                                                                                   0.017     
XMTG2N  1.5/0.13   -0.0017  8.83                                                                                    0.015     
XMTG3P  5/0.13     0.0020   2.73            -0.037  2.0           0.001   0.409                                     0.074     
XMDMN   4/0.13     0.0436   5.41            0.006   2.0           -0.158  0.693                                     0.260     
XMTG4N  6/0.13     0.1130   4.42            -0.058  2.0           -0.188  0.566                                     0.523     
XMTG4P  1.5/0.13   0.0064   4.98            0.011   2.0           -0.008  0.747                                     0.040     
XMDSKN  0.15/2     -0.0042  7.12            0.001   2.0           0.000   0.913                                     0.030     
XMDSKP  0.15/2     -0.0047  4.02            0.001   2.0           0.005   0.602                                     0.019     
XMAN    2/0.13     0.0014   7.65            0.023   2.0           -0.006  0.981                                     0.048     
XMAP    12/0.13    0.1266   1.76            0.383   2.0           -0.245  0.264                                     0.801     
XMBN    20/0.13    0.0700   2.42            -0.002  2.0           -0.099  0.310                                     0.172     
XMBP    8/0.13     -0.0017  2.16            0.082   2.0           -0.003  0.324                                     0.164     
XMSP    10/0.2     -0.0437  2.76            0.010   2.0           0.102   0.354                                     0.128     
XMSN    10/0.2     -0.0436  2.76            0.010   2.0           0.101   0.354                                     0.127     
XCP     8.06/8.06                                                                       -0.147 ps/%, sigma 0.124 %  0.018     
XCN     8.06/8.06                                                                       -0.146 ps/%, sigma 0.124 %  0.018     
======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========

===================================  ==============  ==========  ===============
Group                                Largest device  share (ps)  of variance (%)
===================================  ==============  ==========  ===============
token flip-flop and NOR              XMTMBN          0.025       0              
master latch and its gate (DMB, DM)  XMDMN           0.271       7              
slave gate and keeper (DS)           XMTG4N          0.526       26             
switch driver inverters (SB, S)      XMAP            0.837       65             
sampling switches                    XMSP            0.180       3              
hold capacitors                      XCP             0.026       0              
RMS sum (one channel's sigma)                        1.041       100            
===================================  ==============  ==========  ===============

The driver's groups give 1.03 ps against their budget line of 1.0 ps, and the switches and hold capacitors 0.18 ps against 0.6 ps. No step moved the shared CK edge by more than 0.029 ps.

The RMS over the eight channels of one die is 0.97 ps in the mean and at most 1.58 ps in 99 % of dice, against half the specification's limit, 1.0 ps.
