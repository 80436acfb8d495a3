* ------------------------------------------------------------------------------
* saptrel_gm.spice  Degenerated transconductor with DC replica
* ------------------------------------------------------------------------------

.subckt saptrel_gm vdd vss vin vcm ibias iin idc

* ==============================================================================
* Bias
* ==============================================================================
XMB   ibias ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=4   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; 4 units of 2/8 take ibias, 25 nA a unit
XMBP  pbias ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=2   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; 2 units, 50 nA for the pfet bias
XMPB  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1 m=2   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; pfet diode of 2 units, XMIA copies one
XMBC  pcas  ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=2   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; 2 units, 50 nA for the cascode bias
XMPD  pmid  pcas  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  nf=1       ad=0.145  as=0.145  pd=1.58    ps=1.58  ; 1/40 square, its Vsg exceeds the 10/1 cascodes' by about 0.25 V
XMPC  pcas  pcas  pmid  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  nf=1       ad=0.145  as=0.145  pd=1.58    ps=1.58  ; in series with XMPD, one 0.5/40 diode

* ==============================================================================
* Signal side (vin)
* ==============================================================================
XM1A  xa    vin   sa    sa   sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58  ; W/L 5 keeps the input in weak inversion at 25 nA
XMIA  xa    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1       ad=0.58   as=0.58   pd=4.58    ps=4.58  ; one pbias unit, 25 nA
XMLA  vdd   xa    ya    vss  sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1       ad=1.16   as=1.16   pd=8.58    ps=8.58  ; follower at 100 nA drives the 40/8 gates
XMSA  ya    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=4   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; 4 units, 100 nA follower sink
XMTA  sa    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=9   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; 9 units, 225 nA tail, Iin,dc and the input's 25 nA
XMFA  fa    ya    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58  ; 320 um2 fold source, matched to XMOA
XMKA  sa    pcas  fa    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58  ; cascode, short since only its Vsg matters
XCMA  xa    ma    sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; 0.8 pF with XRZA compensates the local loop
XRZA  ma    sa    vss   sky130_fd_pr__res_high_po w=0.69 l=4000  ; 1.9 MOhm sets the loop's zero
XMOA  oa    ya    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58  ; iin output, 320 um2 for flicker
XMQA  iin   pcas  oa    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58  ; cascode as XMKA

* ==============================================================================
* Reference side (vcm)
* ==============================================================================
XM1B  xb    vcm   sb    sb   sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58  ; as XM1A
XMIB  xb    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1       ad=0.58   as=0.58   pd=4.58    ps=4.58  ; as XMIA
XMLB  vdd   xb    yb    vss  sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1       ad=1.16   as=1.16   pd=8.58    ps=8.58  ; as XMLA
XMSB  yb    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=4   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; as XMSA
XMTB  sb    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=9   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; as XMTA
XMFB  fb    yb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58  ; as XMFA
XMKB  sb    pcas  fb    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58  ; as XMKA
XCMB  xb    mb    sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; as XCMA
XRZB  mb    sb    vss   sky130_fd_pr__res_high_po w=0.69 l=4000  ; as XRZA

* ==============================================================================
* Degeneration
* ==============================================================================
XRD   sa    sb    vss   sky130_fd_pr__res_high_po w=0.69 l=4370  ; 2.06 MOhm, Gm for 0.2 V full scale at Iin,dc of 200 nA

* ==============================================================================
* DC replica
* ==============================================================================
XM1C  xc    vcm   sc    sc   sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58  ; as XM1A
XMIC  xc    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1       ad=0.58   as=0.58   pd=4.58    ps=4.58  ; as XMIA
XMLC  vdd   xc    yc    vss  sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1       ad=1.16   as=1.16   pd=8.58    ps=8.58  ; as XMLA
XMSC  yc    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1       ad=0.58   as=0.58   pd=4.58    ps=4.58  ; one unit, the replica's follower carries no signal
XMTC  sc    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=9   ad=0.58   as=0.58   pd=4.58    ps=4.58  ; as XMTA
XMFC  fc    yc    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58  ; as XMFA
XMKC  sc    pcas  fc    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58  ; as XMKA
XCMC  xc    mc    sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; as XCMA
XRZC  mc    sc    vss   sky130_fd_pr__res_high_po w=0.69 l=4000  ; as XRZA
XRF   yc    gf    vss   sky130_fd_pr__res_high_po w=0.69 l=42400  ; 20 MOhm of the idc gate filter
XCF   gf    vdd   gf    vss  sky130_fd_pr__nfet_01v8 w=100  l=20  nf=1 m=10  ad=29     as=29     pd=200.58  ps=200.58  ; 20,000 um2 gate, near 170 pF only with its channel inverted
XMOC  oc    gf    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58  ; idc output, 320 um2 for flicker
XMQC  idc   pcas  oc    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58  ; cascode as XMKA

.ends saptrel_gm
