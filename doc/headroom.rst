Saptrel headroom at ss_cold
===========================

1 Scope
-------

The supply is lowest at ss_cold (ss transistors, res_high_po and MIM at their high corner, 0 C, 1.62 V), where a
pfet_01v8 needs about 1 V of Vsg at the currents of this design. Every MOSFET that carries current must keep its
drain at least 100 mV beyond saturation there, at its worst point of the signal, and a device with less is a miss.

This document gives that margin for every MOSFET of the macro, taken from a simulation of the whole schematic
(``make headroom``, scripts/headroom.py).

Simulated: the schematic netlists of spice/ (top subcircuit ``saptrel``) at ss_cold, at trim codes 31 and 0, with
the input held at three DC levels, and at code 31 with a full-scale 8 kHz sine.

Not simulated: the other corners (ss_hot, ff_hot, ff_cold_low and the mixed ones), the codes between 0 and 31, the
sine at code 0 and at frequencies other than 8 kHz, inputs beyond full scale, mismatch, the extracted core with its
parasitics, power-up and code changes (the bias filters settle within about 80 ms after power-up), and supply ripple.

2 Simulation
------------

The deck instantiates ``saptrel`` (ports ``vdd vss vin vcm trim4 trim3 trim2 trim1 trim0 vout``) with ideal
sources: vdd at 1.62 V, vcm at 0.9 V, each trim pin at vdd for a 1 or at 0 for a 0, vin driven directly, and 5 pF on
vout. The kit is included through the ss_cold header of scripts/blocks.py, with the sign-off's .spiceinit settings
(``ng_nomodcheck``, ``ngbehavior=hsa``, one thread), and every deck runs in ngspice in batch mode. The netlists are
copied into the run folder (build/headroom/spice) before the first run, so that every point simulates the same
circuit, and their digest is given under the table.

The simulated points are these.

==================  =========  ===========================================================================
Point               Code       Input
==================  =========  ===========================================================================
vcm - FS            31 and 0   DC, 0.7 V
vcm                 31 and 0   DC, 0.9 V
vcm + FS            31 and 0   DC, 1.1 V
sine                31         0.9 V + 0.2 V sin(2 pi 8 kHz t), from 2 ms to 2.25 ms, 0.5 us steps
==================  =========  ===========================================================================

Full scale FS is 0.2 V, the design full scale. An input held at vcm - FS or vcm + FS sets the state currents of a
full-scale tone at its low-frequency peaks. The sine at 8 kHz adds the capacitor currents near the corner
frequency.

Each operating point is found by ngspice's own gmin stepping, without nodesets. A point that fails to converge, an
``Error`` line in a log or a value that is missing stops the script with a non-zero exit and names the log.

The transient starts from its operating point (no ``.ic``, no ``uic``), so the bias filters start where they
settle. Recording starts at 2 ms, 16 whole periods of the sine, and two periods are recorded. The last period is
tabulated, and the first checks that the waveform repeats. Id, Vds and Vdsat of every device are saved at every
step (``@m.<instance>[id]``, ``[vds]`` and ``[vdsat]`` of the BSIM4 model), so the sine is tabulated with the same
Vdsat as the DC points. The check of this run follows.

.. headroom check begin

From the first recorded period to the second, the worst margin of any device changes by 0.00 mV, and the bias filter
nodes pbf (xcore), bf (xgm), gf (xgm), nfilt (xdac) stay within 0.03 mV of their operating point. vout swings from
0.753 to 1.060 V.

.. headroom check end

3 Counting the margin
---------------------

The margin of a device is ``|Vds| - |Vdsat|``, with the Vdsat of the BSIM4 model at that instant. Most devices of
this macro run in weak or moderate inversion, where the model's Vdsat is 36 to 60 mV, so a margin of 100 mV asks
for about 140 to 160 mV of Vds, six U_T and more at 0 C. A few (xmk of the core, the transconductor's 2/8 pfet
loads, its pcas diode and its 40/8 fold sources) reach 60 mV to 0.28 V.

A device is counted at the points where it carries more than 1 nA, and its worst margin is the least over those
points, each step of the sine's last period being a point. Its Id, Vds and Vdsat are given at that worst point.

Repeated instances that share drain, gate and source and differ in name only by an index (the units xp3_0, xp3_1
and on of the reference, xmx1 and xmx2, xm2a and xm2b) are one row, named by the pattern that covers exactly them
within their block (xp3_*, xmx*, xmpx[01]). N counts them, Id is that of one instance, and the row gives the worst
of them.

A point on the sine is named by the phase of the input, so 90 deg is its positive peak (vin at 1.1 V) and 270 deg
its trough. A device whose margin moves by less than 1 mV over all seven points is given at "every point".
Margins are rounded down to 0.1 mV, so that a miss never reads 100.0.

4 Devices listed apart
----------------------

The devices below are switches, capacitors or deliberately in triode, and they are not counted. Each entry was
checked against its netlist, and the script stops if an entry no longer matches a device.

.. headroom apart begin

===============  ==================================================  ==  =============================================================================================================================================
Block            Devices                                             N   Reason
===============  ==================================================  ==  =============================================================================================================================================
saptrel_trimdac  xin?, xip?, xjn?, xjp?                              20  trim pin buffers, two inverters a pin; each device is off or a closed switch on its rail
saptrel_trimdac  xb?s, xb?d                                          10  bit steering and dump switches, gate at vdd or 0, millivolts across when closed
saptrel_trimdac  xo[1-8][0-3], xnd[0-3]                              36  series segments of the strong-inversion legs: four make one 3.5/68 device under its cascode, and the lower ones sit in triode by construction
saptrel_trimdac  xcfilter*                                           10  MOS capacitor, drain and source joined (Vds = 0, no current)
saptrel_gm       xmcasdrop                                           1   upper half of the 0.5/40 pcas diode (two 0.5/20 in series on one gate), in triode by design
saptrel_gm       xccomp_a*, xccomp_b*, xccomp_c*, xcfilter_replica*  26  MOS capacitor, drain and source joined (Vds = 0, no current)
===============  ==================================================  ==  =============================================================================================================================================

Without current at every point: xs1 (saptrel_ptat), xs2 (saptrel_ptat).

.. headroom apart end

xs1 and xs2 are the reference's start-up branch, which injects into vn only while vstart is low and carries no
current once the loop runs.

5 Margin table
--------------

The table lists every counted device by block, in netlist order. The rows marked miss keep less than 100 mV. The
margin of every device at every point is written to build/headroom/margins.csv by the same run.

.. headroom table begin

===============  ==============  ==  =======  ========  ==========  ===========  ========================  ======
Block            Device          N   Id (nA)  Vds (mV)  Vdsat (mV)  Margin (mV)  Worst at                  Status
===============  ==============  ==  =======  ========  ==========  ===========  ========================  ======
saptrel_ptat     xm1             1   82.1     436       36          399.9        every point               met
saptrel_ptat     xk1             1   82.1     450       38          411.8        every point               met
saptrel_ptat     xm2_*           8   10.3     362       36          325.7        every point               met
saptrel_ptat     xk2             1   82.1     204       38          165.7        every point               met
saptrel_ptat     xp1_*           10  8.2      149       43          106.0        every point               met
saptrel_ptat     xp1c_*          10  8.2      585       40          545.1        every point               met
saptrel_ptat     xp2_*           10  8.2      150       43          106.5        every point               met
saptrel_ptat     xp2c_*          10  8.2      832       40          792.8        every point               met
saptrel_ptat     xp3_*           31  8.2      150       43          106.7        every point               met
saptrel_ptat     xp3c_*          31  8.2      987       40          946.9        every point               met
saptrel_ptat     xp5_*           10  8.2      150       43          106.5        every point               met
saptrel_ptat     xp5c_*          10  8.2      894       40          854.1        every point               met
saptrel_trimdac  xru             1   254.5    79        37          41.4         every point               miss
saptrel_trimdac  xrk             1   254.6    405       37          367.8        every point               met
saptrel_trimdac  xfu             1   166.0    79        37          42.1         every point               miss
saptrel_trimdac  xfk             1   166.0    519       37          481.7        code 31, sine at 226 deg  met
saptrel_trimdac  xb4u            1   91.6     79        37          42.1         code 31, sine at 298 deg  miss
saptrel_trimdac  xb4k            1   91.6     518       37          481.1        code 31, sine at 226 deg  met
saptrel_trimdac  xb3u            1   45.8     79        37          42.1         code 31, sine at 298 deg  miss
saptrel_trimdac  xb3k            1   45.8     519       37          481.4        code 31, sine at 226 deg  met
saptrel_trimdac  xb2u            1   22.9     79        37          42.1         code 31, sine at 298 deg  miss
saptrel_trimdac  xb2k            1   22.9     519       37          481.5        code 31, sine at 226 deg  met
saptrel_trimdac  xb1u            1   11.4     79        37          42.1         code 31, sine at 298 deg  miss
saptrel_trimdac  xb1k            1   11.4     519       37          481.6        code 31, sine at 226 deg  met
saptrel_trimdac  xb0u            1   5.7      79        37          42.1         code 31, sine at 298 deg  miss
saptrel_trimdac  xb0k            1   5.7      519       37          481.7        code 31, sine at 226 deg  met
saptrel_trimdac  xpd             1   166.1    150       43          106.5        code 0, vcm + FS          met
saptrel_trimdac  xpdc            1   166.1    833       40          793.3        code 0, vcm - FS          met
saptrel_trimdac  xpm             1   166.1    150       43          106.4        every point               met
saptrel_trimdac  xpmc            1   343.5    660       40          619.9        code 31, sine at 180 deg  met
saptrel_trimdac  xpg             1   166.1    150       43          106.7        code 0, vcm + FS          met
saptrel_trimdac  xpgc            1   343.5    897       40          857.2        code 31, sine at 134 deg  met
saptrel_trimdac  xndc            1   166.1    551       40          510.6        code 0, vcm - FS          met
saptrel_trimdac  xo1c            1   165.9    197       40          156.5        code 0, vcm - FS          met
saptrel_trimdac  xo2c            1   165.9    197       40          156.5        code 0, vcm - FS          met
saptrel_trimdac  xo3c            1   165.9    197       40          156.5        code 0, vcm - FS          met
saptrel_trimdac  xo4c            1   165.9    197       40          156.6        code 0, vcm - FS          met
saptrel_trimdac  xo5c            1   165.9    197       40          156.6        code 0, vcm - FS          met
saptrel_trimdac  xo6c            1   165.9    197       40          156.5        code 0, vcm - FS          met
saptrel_trimdac  xo7c            1   165.9    197       40          156.5        code 0, vcm - FS          met
saptrel_trimdac  xo8c            1   343.2    265       43          222.1        code 31, sine at 183 deg  met
saptrel_gm       xmbias*         8   20.8     536       43          493.1        code 0, vcm - FS          met
saptrel_gm       xmpbias*        2   42.9     533       50          482.6        code 31, sine at 90 deg   met
saptrel_gm       xmpdiode*       2   20.8     1046      61          985.4        code 0, vcm - FS          met
saptrel_gm       xmcasbias*      2   41.7     209       50          158.6        code 31, sine at 107 deg  met
saptrel_gm       xmcasdiode      1   40.8     1188      199         988.3        code 0, vcm - FS          met
saptrel_gm       xminput_a       1   20.7     517       37          480.7        code 0, vcm + FS          met
saptrel_gm       xmload_a        1   20.7     319       61          258.4        code 0, vcm - FS          met
saptrel_gm       xmfollower_a    1   83.9     970       43          927.4        code 0, vcm - FS          met
saptrel_gm       xmsink_a*       4   42.8     523       50          472.6        code 31, vcm + FS         met
saptrel_gm       xmtail_a*       9   41.8     239       50          188.7        code 31, vcm - FS         met
saptrel_gm       xmfold_a        1   287.5    215       53          162.1        code 0, vcm + FS          met
saptrel_gm       xmcascode_a     1   465.5    676       56          620.3        code 31, vcm + FS         met
saptrel_gm       xmout_a         1   287.5    216       53          162.5        code 0, vcm + FS          met
saptrel_gm       xmoutcascode_a  1   349.8    849       53          796.0        code 31, sine at 183 deg  met
saptrel_gm       xminput_b       1   20.7     717       37          680.0        code 0, vcm - FS          met
saptrel_gm       xmload_b        1   20.7     324       61          263.5        code 0, vcm + FS          met
saptrel_gm       xmfollower_b    1   83.8     974       43          931.7        code 0, vcm + FS          met
saptrel_gm       xmsink_b*       4   42.8     524       50          473.3        code 31, vcm - FS         met
saptrel_gm       xmtail_b*       9   42.5     430       50          379.8        code 31, sine at 169 deg  met
saptrel_gm       xmfold_b        1   284.3    216       53          163.1        code 0, vcm - FS          met
saptrel_gm       xmcascode_b     1   237.7    840       49          790.8        code 31, sine at 71 deg   met
saptrel_gm       xminput_c       1   20.7     703       37          666.1        code 0, vcm - FS          met
saptrel_gm       xmload_c        1   20.7     454       61          393.1        code 0, vcm + FS          met
saptrel_gm       xmfollower_c    1   20.8     1043      41          1002.0       code 0, vcm - FS          met
saptrel_gm       xmsink_c1       1   42.9     540       50          489.3        code 31, sine at 91 deg   met
saptrel_gm       xmtail_c*       9   42.5     437       50          386.8        code 31, sine at 67 deg   met
saptrel_gm       xmfold_c        1   164.9    239       47          192.2        code 0, vcm - FS          met
saptrel_gm       xmcascode_c     1   340.2    861       52          808.8        code 31, sine at 134 deg  met
saptrel_gm       xmout_c         1   164.9    238       47          191.2        code 0, vcm - FS          met
saptrel_gm       xmoutcascode_c  1   340.0    396       52          343.6        code 31, sine at 258 deg  met
saptrel_core     xmx*            2   285.9    418       36          381.9        code 0, vcm + FS          met
saptrel_core     xmout           1   286.0    418       36          381.3        code 0, vcm + FS          met
saptrel_core     xmo1            1   165.9    421       36          384.4        code 0, vcm + FS          met
saptrel_core     xmd2            1   165.9    396       36          360.2        code 0, vcm + FS          met
saptrel_core     xm2*            2   165.9    423       36          386.4        code 0, vcm + FS          met
saptrel_core     xmc2*           2   343.2    714       36          678.2        code 31, vcm + FS         met
saptrel_core     xm5*            2   43.0     374       36          337.6        code 0, vcm - FS          met
saptrel_core     xmo2*           2   165.9    421       36          384.4        code 0, vcm + FS          met
saptrel_core     xmd3*           2   165.9    396       36          360.2        code 0, vcm + FS          met
saptrel_core     xm3*            2   166.0    423       36          386.4        code 0, vcm + FS          met
saptrel_core     xmc3*           2   343.2    714       36          678.2        code 31, vcm + FS         met
saptrel_core     xmcx*           2   462.4    37        37          -0.1         code 31, vcm + FS         miss
saptrel_core     xmco            1   461.2    17        38          -20.4        code 31, vcm + FS         miss
saptrel_core     xmq1            1   286.1    421       36          384.4        code 0, vcm + FS          met
saptrel_core     xmcq1           1   342.1    445       37          408.4        code 31, sine at 84 deg   met
saptrel_core     xmq2            1   43.1     368       36          331.6        code 0, vcm - FS          met
saptrel_core     xmcq2           1   43.1     6         36          -30.2        code 0, vcm - FS          miss
saptrel_core     xmn             1   43.5     212       36          175.8        code 0, vcm - FS          met
saptrel_core     xms             1   286.0    139       38          101.4        code 0, vcm + FS          met
saptrel_core     xmsc            1   285.9    139       38          101.1        code 0, vcm + FS          met
saptrel_core     xmcs            1   43.4     169       36          133.3        code 0, vcm - FS          met
saptrel_core     xmk             1   166.0    580       55          525.0        code 0, vcm - FS          met
saptrel_core     xmpb0           1   166.0    153       42          110.6        code 0, vcm - FS          met
saptrel_core     xmpbc0          1   343.2    845       42          802.9        code 31, sine at 189 deg  met
saptrel_core     xmpb1           1   165.9    151       42          108.6        code 0, vcm + FS          met
saptrel_core     xmpbc1          1   343.0    97        42          54.8         code 31, vcm + FS         miss
saptrel_core     xmpb2           1   165.9    151       42          108.6        code 0, vcm + FS          met
saptrel_core     xmpbc2          1   343.0    96        42          54.0         code 31, sine at 114 deg  miss
saptrel_core     xmpb3           1   165.9    151       42          108.6        code 0, vcm + FS          met
saptrel_core     xmpbc3          1   343.0    96        42          54.0         code 31, sine at 114 deg  miss
saptrel_core     xmpb4           1   166.0    153       42          110.7        code 0, vcm + FS          met
saptrel_core     xmpbc4          1   343.2    807       42          764.5        code 31, sine at 273 deg  met
saptrel_core     xmpo0           1   43.4     107       39          68.5         code 0, vcm - FS          miss
saptrel_core     xmpoc0          1   43.4     823       39          784.0        code 0, vcm - FS          met
saptrel_core     xmpo1           1   43.5     108       39          69.0         code 0, vcm - FS          miss
saptrel_core     xmpoc1          1   461.2    890       43          846.4        code 31, vcm + FS         met
saptrel_core     xmpo2           1   43.5     108       39          69.1         code 0, vcm - FS          miss
saptrel_core     xmpoc2          1   461.2    936       43          892.3        code 31, vcm + FS         met
saptrel_core     xmpx[01]        2   43.4     73        38          34.9         code 0, vcm - FS          miss
saptrel_core     xmpxc[01]       2   43.4     823       39          783.9        code 0, vcm - FS          met
saptrel_core     xmpx[23]        2   43.5     73        38          35.5         code 0, vcm - FS          miss
saptrel_core     xmpxc[23]       2   462.4    971       43          927.5        code 31, vcm + FS         met
saptrel_tia      xmbias          1   82.1     576       51          525.5        every point               met
saptrel_tia      xmtail*         2   79.7     315       51          263.7        code 31, sine at 94 deg   met
saptrel_tia      xmsink*         5   196.9    694       52          642.6        code 31, vcm - FS         met
saptrel_tia      xminn           1   83.7     312       42          270.4        code 31, sine at 260 deg  met
saptrel_tia      xmvcm           1   79.8     264       42          222.8        code 31, vcm + FS         met
saptrel_tia      xmload1         1   75.9     985       43          941.6        code 31, sine at 94 deg   met
saptrel_tia      xmload2         1   79.7     1023      43          979.7        code 31, vcm - FS         met
saptrel_tia      xmdrive         1   1146.8   516       57          459.3        code 31, vcm + FS         met
===============  ==============  ==  =======  ========  ==========  ===========  ========================  ======

405 MOSFETs: 300 counted in 121 rows, 103 listed apart, 2 without current at every point. 18 of the 121 rows are under
100 mV. Netlists of spice/ at the run, digest d1d07c404dec.

.. headroom table end

6 Misses
--------

The margin of every miss at each point is given below, in mV (c31 and c0 are the codes, sine the least over the
last period).

.. headroom misses begin

===============  ========  =======  =======  =======  ======  ======  ======  ========
Block            Device    c31 -FS  c31 vcm  c31 +FS  c0 -FS  c0 vcm  c0 +FS  c31 sine
===============  ========  =======  =======  =======  ======  ======  ======  ========
saptrel_trimdac  xru       41.4     41.4     41.4     41.4    41.4    41.4    41.4
saptrel_trimdac  xfu       42.1     42.1     42.1     42.3    42.3    42.3    42.1
saptrel_trimdac  xb4u      42.1     42.1     42.1     43.5    43.5    43.5    42.1
saptrel_trimdac  xb3u      42.1     42.1     42.1     43.6    43.6    43.6    42.1
saptrel_trimdac  xb2u      42.1     42.1     42.1     43.7    43.7    43.7    42.1
saptrel_trimdac  xb1u      42.1     42.1     42.1     43.8    43.8    43.8    42.1
saptrel_trimdac  xb0u      42.1     42.1     42.1     43.9    43.9    43.9    42.1
saptrel_core     xmcx*     101.1    44.0     -0.1     256.7   154.2   92.8    2.8
saptrel_core     xmco      65.6     11.1     -20.4    222.4   118.5   57.5    -16.1
saptrel_core     xmcq2     -23.3    -16.9    -11.3    -30.2   -16.5   -5.7    -21.9
saptrel_core     xmpbc1    81.8     65.7     54.8     237.8   191.1   171.6   55.5
saptrel_core     xmpbc2    81.8     65.7     54.8     237.8   191.1   171.6   54.0
saptrel_core     xmpbc3    81.8     65.7     54.8     237.8   191.1   171.6   54.0
saptrel_core     xmpo0     115.8    145.7    175.1    68.5    103.5   132.7   124.2
saptrel_core     xmpo1     116.0    145.9    175.2    69.0    103.8   132.9   124.5
saptrel_core     xmpo2     116.1    146.0    175.3    69.1    103.9   133.0   124.6
saptrel_core     xmpx[01]  83.4     115.1    146.1    34.9    70.3    101.3   87.5
saptrel_core     xmpx[23]  83.8     115.5    146.4    35.5    70.8    101.7   87.9
===============  ========  =======  =======  =======  ======  ======  ======  ========

.. headroom misses end

The misses fall in six groups. The node voltages quoted below are taken from the Vds of the devices in the same
run.

- The unit sources of the trim DAC (xru, xfu, xb0u to xb4u) keep 41.4 to 43.9 mV at every point, with 79 mV of Vds
  against a Vdsat of 37 mV. Each unit is parked by its 33 times wider cascode on the same gate (xrk, xfk, xb0k to
  xb4k) at about U_T ln(34), 83 mV at 0 C, so that the reference diode and every cell of the array see the same
  drain voltage. This is the design of the array, and the margin moves by less than 2 mV with the input and the
  code.
- The core's nfet cascodes xmcx1, xmcx2 and xmco fall to -0.1 and -20.4 mV at code 31 and vcm + FS, and to 2.8 and
  -16.1 mV on the sine. At rest at code 31 they keep 44.0 and 11.1 mV. Their drains dx and dout sit below vdd by the
  Vsd of the fold's input device, the Vsd of its cascode and the drop of XRX or XRO, all of which grow with Ix and
  Iout, while their sources cx and co stay at the Vgs of the state devices.
- xmcq2 is short at every point, from -5.7 to -30.2 mV. Its source is held at the drain level of mout through g2,
  and its drain is the node t, which xm5a and xm5b hold at the same current density, so its Vds stays small. This is
  the known case of the core.
- The pfet cascodes of the bias fold into h2 and h3 (xmpbc1 to xmpbc3) keep 54.0 to 54.8 mV at code 31 and
  vcm + FS and on the sine, 65.7 mV at rest, and 171.6 mV or more at code 0. Their drains sit two nfet Vgs above x
  (xmd2 on xmo1) and t (xmd3a, xmd3b on xmo2a, xmo2b), which rise with the state currents, under gates held at iob.
- The fold sources xmpo0 to xmpo2 keep 68.5 to 69.1 mV, and xmpx0 to xmpx3 34.9 to 35.5 mV, at code 0 and vcm - FS,
  where each carries 43 nA. At rest at code 0 they keep 103.5 and 70.3 mV, and at code 31 115.8 and 83.4 mV or
  more. Their Vsd is the drop of the fold's resistor plus the Vsg of the input device less the Vsg of its 40/1
  cascode. The drop is least at the lowest Io and at the trough of the fold current, and the Ix fold's 80/4 devices
  have less Vsg above their cascode than the 40/4 devices of the Iout fold.

Each group of the core comes from the self-biased folds, whose resistor drop scales with the fold current over a
range of about ten from code 0 at vcm - FS to code 31 at vcm + FS. A longer resistor moves margin from the nfet
cascodes to the fold sources, and a shorter one the other way, so no length clears both at ss_cold. A fold whose
cascode gate comes from a fixed bias branch, or a nullor-driven fold, would.
