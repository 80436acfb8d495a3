* ==========================================================================
* saptrel_gm.spice   degenerated transconductor with DC replica
* ==========================================================================

.subckt saptrel_gm vdd vss vin vcm ibias iin idc

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
XMB   ibias ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=4   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMBP  pbias ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=2   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMPB  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1 m=2   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMBC  pcas  ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=2   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMPD  pmid  pcas  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  nf=1       ad=0.145  as=0.145  pd=1.58    ps=1.58
XMPC  pcas  pcas  pmid  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  nf=1       ad=0.145  as=0.145  pd=1.58    ps=1.58

* --------------------------------------------------------------------------
* Signal side (vin)
* --------------------------------------------------------------------------
XM1A  xa    vin   sa    sa   sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58
XMIA  xa    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1       ad=0.58   as=0.58   pd=4.58    ps=4.58
XMLA  vdd   xa    ya    vss  sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1       ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSA  ya    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=4   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMTA  sa    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=9   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMFA  fa    ya    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58
XMKA  sa    pcas  fa    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58
XCMA  xa    ma    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZA  ma    sa    vss   sky130_fd_pr__res_high_po w=0.69 l=4000
XMOA  oa    ya    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58
XMQA  iin   pcas  oa    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58

* --------------------------------------------------------------------------
* Reference side (vcm)
* --------------------------------------------------------------------------
XM1B  xb    vcm   sb    sb   sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58
XMIB  xb    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1       ad=0.58   as=0.58   pd=4.58    ps=4.58
XMLB  vdd   xb    yb    vss  sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1       ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB  yb    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=4   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMTB  sb    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=9   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMFB  fb    yb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58
XMKB  sb    pcas  fb    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58
XCMB  xb    mb    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZB  mb    sb    vss   sky130_fd_pr__res_high_po w=0.69 l=4000

* --------------------------------------------------------------------------
* Degeneration
* --------------------------------------------------------------------------
XRD   sa    sb    vss   sky130_fd_pr__res_high_po w=0.69 l=4370

* --------------------------------------------------------------------------
* DC replica
* --------------------------------------------------------------------------
XM1C  xc    vcm   sc    sc   sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58
XMIC  xc    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1       ad=0.58   as=0.58   pd=4.58    ps=4.58
XMLC  vdd   xc    yc    vss  sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1       ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSC  yc    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1       ad=0.58   as=0.58   pd=4.58    ps=4.58
XMTC  sc    ibias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 m=9   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMFC  fc    yc    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58
XMKC  sc    pcas  fc    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58
XCMC  xc    mc    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZC  mc    sc    vss   sky130_fd_pr__res_high_po w=0.69 l=4000
XRF   yc    gf    vss   sky130_fd_pr__res_high_po w=0.69 l=42400
XCF   gf    vdd   gf    vss  sky130_fd_pr__nfet_01v8 w=100  l=20  nf=1 m=10  ad=29     as=29     pd=200.58  ps=200.58
XMOC  oc    gf    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1       ad=11.6   as=11.6   pd=80.58   ps=80.58
XMQC  idc   pcas  oc    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1       ad=2.9    as=2.9    pd=20.58   ps=20.58

.ends saptrel_gm
