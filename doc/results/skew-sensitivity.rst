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

The runs predate the changes that brought the drawn core into the whole-circuit benches (the ring's
reset through the token masters, the driver master's wider gate and pull-up, the faster token repair)
and have not been repeated on the present circuit.

tt
--

CK to S 72.5 ps, S fall 90-10 19.8 ps, tracked slope 0.563 mV/ps at the hold nodes.

======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========
Device  W/L (um)   ps/mV    sigma Vth (mV)  ps/nm   sigma L (nm)  ps/%    sigma uo (%)  other                       share (ps)
======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========
XMTG3P  0.6/0.13   0.0016   7.88            0.002   2.0           -0.004  1.182                                     0.014     
XMDMN   4/0.13     0.0184   5.41            0.042   2.0           -0.101  0.693                                     0.148     
XMTG4N  6/0.13     0.0595   4.42            -0.003  2.0           -0.122  0.566                                     0.272     
XMTG4P  1.5/0.13   0.0059   4.98            0.022   2.0           -0.010  0.747                                     0.054     
XMAN    2/0.13     0.0013   7.65            0.021   2.0           -0.006  0.981                                     0.044     
XMAP    12/0.13    0.0690   1.76            0.391   2.0           -0.182  0.264                                     0.793     
XMBN    20/0.13    0.0470   2.42            0.029   2.0           -0.099  0.310                                     0.131     
XMBP    8/0.13     -0.0013  2.16            0.062   2.0           -0.002  0.324                                     0.124     
XMSP    10/0.2     -0.0279  2.76            -0.025  2.0           0.089   0.354                                     0.097     
XMSN    10/0.2     -0.0275  2.76            -0.026  2.0           0.088   0.354                                     0.097     
XCP     8.06/8.06                                                                       -0.134 ps/%, sigma 0.124 %  0.017     
XCN     8.06/8.06                                                                       -0.132 ps/%, sigma 0.124 %  0.016     
======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========

===================================  ==============  ==========  ===============
Group                                Largest device  share (ps)  of variance (%)
===================================  ==============  ==========  ===============
token flip-flop and NOR              XMNOR4          0.013       0              
master latch and its gate (DMB, DM)  XMDMN           0.149       3              
slave gate and keeper (DS)           XMTG4N          0.277       10             
switch driver inverters (SB, S)      XMAP            0.814       85             
sampling switches                    XMSP            0.137       2              
hold capacitors                      XCP             0.023       0              
RMS sum (one channel's sigma)                        0.884       100            
===================================  ==============  ==========  ===============

The driver's groups give 0.87 ps against their budget line of 1.0 ps, and the switches and hold capacitors 0.14 ps against 0.6 ps. No step moved the shared CK edge by more than 0.015 ps.

The RMS over the eight channels of one die is 0.83 ps in the mean and at most 1.34 ps in 99 % of dice, against half the specification's limit, 1.0 ps.

ss_cold
-------

CK to S 126.1 ps, S fall 90-10 27.6 ps, tracked slope 0.618 mV/ps at the hold nodes.

======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========
Device  W/L (um)   ps/mV    sigma Vth (mV)  ps/nm   sigma L (nm)  ps/%    sigma uo (%)  other                       share (ps)
======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========
XMNOR3  1.2/0.13   0.0348   5.57            0.121   2.0           -0.154  0.836                                     0.336     
XMNOR4  1.2/0.13   0.0457   5.57            0.117   2.0           -0.164  0.836                                     0.372     
XMTG3N  0.6/0.13   0.0212   13.96           -0.017  2.0           -0.022  1.790                                     0.300     
XMTG3P  0.6/0.13   0.1622   7.88            0.137   2.0           -0.288  1.182                                     1.350     
XMDMN   4/0.13     0.1359   5.41            0.029   2.0           -0.305  0.693                                     0.767     
XMDMP   1.5/0.13   -0.0012  4.98            0.068   2.0           -0.003  0.747                                     0.136     
XMDMKN  0.15/2     -0.0356  7.12            -0.000  2.0           0.088   0.913                                     0.266     
XMDMKP  0.15/2     -0.0041  4.02            0.002   2.0           -0.015  0.602                                     0.019     
XMTG4N  6/0.13     0.1102   4.42            -0.063  2.0           -0.211  0.566                                     0.517     
XMTG4P  1.5/0.13   0.0071   4.98            0.017   2.0           -0.009  0.747                                     0.050     
XMDSKN  0.15/2     -0.0042  7.12            0.001   2.0           0.001   0.913                                     0.030     
XMDSKP  0.15/2     -0.0051  4.02            0.001   2.0           0.006   0.602                                     0.021     
XMAN    2/0.13     0.0019   7.65            0.024   2.0           -0.007  0.981                                     0.051     
XMAP    12/0.13    0.1291   1.76            0.381   2.0           -0.283  0.264                                     0.798     
XMBN    20/0.13    0.0646   2.42            -0.002  2.0           -0.131  0.310                                     0.162     
XMBP    8/0.13     -0.0019  2.16            0.076   2.0           -0.003  0.324                                     0.151     
XMSP    10/0.2     -0.0435  2.76            0.019   2.0           0.093   0.354                                     0.130     
XMSN    10/0.2     -0.0434  2.76            0.019   2.0           0.093   0.354                                     0.130     
XCP     8.06/8.06                                                                       -0.157 ps/%, sigma 0.124 %  0.019     
XCN     8.06/8.06                                                                       -0.156 ps/%, sigma 0.124 %  0.019     
======  =========  =======  ==============  ======  ============  ======  ============  ==========================  ==========

===================================  ==============  ==========  ===============
Group                                Largest device  share (ps)  of variance (%)
===================================  ==============  ==========  ===============
token flip-flop and NOR              XMNOR4          0.501       7              
master latch and its gate (DMB, DM)  XMTG3P          1.610       68             
slave gate and keeper (DS)           XMTG4N          0.521       7              
switch driver inverters (SB, S)      XMAP            0.830       18             
sampling switches                    XMSP            0.184       1              
hold capacitors                      XCP             0.027       0              
RMS sum (one channel's sigma)                        1.959       100            
===================================  ==============  ==========  ===============

The driver's groups give 1.95 ps against their budget line of 1.0 ps, and the switches and hold capacitors 0.19 ps against 0.6 ps. No step moved the shared CK edge by more than 0.007 ps.

The RMS over the eight channels of one die is 1.83 ps in the mean and at most 2.98 ps in 99 % of dice, against half the specification's limit, 1.0 ps.
