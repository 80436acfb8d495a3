* ------------------------------------------------------------------------------
* saptrel_gm.spice  Degenerated transconductor with DC replica
* ------------------------------------------------------------------------------

.subckt saptrel_gm vdd vss vin vcm ibias iin idc ya ga yb gb yc gc

* ==============================================================================
* Bias
* ==============================================================================

* diode
XMbias1            ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; 8 units of 2/8 take ibias = Io, Io/8 a unit
XMbias2            ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMbias1
XMbias3            ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMbias1
XMbias4            ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMbias1
XMbias5            ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMbias1
XMbias6            ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMbias1
XMbias7            ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMbias1
XMbias8            ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMbias1

* gate filter
* The tail and sink gates sit about 0.5 V above vss, too low for a MOS
* capacitor in strong inversion to vss, so the filter uses MIM. Its pole
* stays below 40 Hz at tt, ss_cold and ff_hot.
XRfilter_bias      ibias  bf     vss    sky130_fd_pr__res_high_po w=0.35 l=125000  ; 125 MOhm, narrow for the least poly area
XCfilter_bias1     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; 20 units of 1.8 pF, 45 Hz at most with MIM alone
XCfilter_bias2     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias3     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias4     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias5     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias6     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias7     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias8     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias9     bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias10    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias11    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias12    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias13    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias14    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias15    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias16    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias17    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias18    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias19    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1
XCfilter_bias20    bf     vss    sky130_fd_pr__cap_mim_m3_1 w=30   l=30  ; as XCfilter_bias1

* pfet bias and cascode bias
XMpbias1           pbias  bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; 2 units, Io/4 for the pfet bias
XMpbias2           pbias  bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMpbias1
XMpdiode1          pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; pfet diode of 2 units, each load copies one
XMpdiode2          pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMpdiode1
XMcasbias1         pcas   bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; 2 units, Io/4 for the cascode bias
XMcasbias2         pcas   bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMcasbias1
XMcasdrop          pmid   pcas   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.5  l=20  nf=1 ad=0.145 as=0.145 pd=1.58   ps=1.58    ; 1/40 square, its Vsg exceeds the 10/1 cascodes' by about 0.25 V
XMcasdiode         pcas   pcas   pmid   vdd    sky130_fd_pr__pfet_01v8 w=0.5  l=20  nf=1 ad=0.145 as=0.145 pd=1.58   ps=1.58    ; in series with XMcasdrop, one 0.5/40 diode

* ==============================================================================
* Signal side (vin)
* ==============================================================================

* input and load
XMinput_a          xa     vin    sa     sa     sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   ; W/L 5 keeps the input in weak inversion at Io/8
XMload_a           xa     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; one pbias unit, Io/8

* compensation
* The capacitor holds x to vss. Returned to s instead, it closes a fast
* loop through the follower and the fold that bypasses the input device,
* and the loop rings near 200 kHz.
XCcomp_a1          vss    xa     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; 4 units of 2 pF, x stays above 1.1 V so the channel is inverted
XCcomp_a2          vss    xa     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_a1
XCcomp_a3          vss    xa     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_a1
XCcomp_a4          vss    xa     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_a1

* follower
XMfollower_a       vdd    xa     ya     vss    sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58    ; follower at Io/2 drives the 40/8 gates
XMsink_a1          ya     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; 4 units, Io/2 follower sink
XMsink_a2          ya     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMsink_a1
XMsink_a3          ya     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMsink_a1
XMsink_a4          ya     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMsink_a1

* tail
XMtail_a1          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; 9 units, 9/8 Io tail, Iin,dc = Io and the input's Io/8
XMtail_a2          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_a3          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_a4          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_a5          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_a6          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_a7          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_a8          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_a9          sa     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1

* fold
XMfold_a           fa     ga     vdd    vdd    sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58   ; 320 um2 fold source, matched to the output
XMcascode_a        sa     pcas   fa     vdd    sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   ; cascode, short since only its Vsg matters

* output
XMout_a            oa     ga     vdd    vdd    sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58   ; iin output, 320 um2 for flicker
XMoutcascode_a     iin    pcas   oa     vdd    sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   ; as XMcascode_a

* ==============================================================================
* Reference side (vcm)
* ==============================================================================

* input and load
XMinput_b          xb     vcm    sb     sb     sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   ; as XMinput_a
XMload_b           xb     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMload_a

* compensation
XCcomp_b1          vss    xb     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_a1
XCcomp_b2          vss    xb     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_a1
XCcomp_b3          vss    xb     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_a1
XCcomp_b4          vss    xb     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_a1

* follower
XMfollower_b       vdd    xb     yb     vss    sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58    ; as XMfollower_a
XMsink_b1          yb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMsink_a1
XMsink_b2          yb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMsink_a1
XMsink_b3          yb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMsink_a1
XMsink_b4          yb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMsink_a1

* tail
XMtail_b1          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_b2          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_b3          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_b4          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_b5          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_b6          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_b7          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_b8          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_b9          sb     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1

* fold
XMfold_b           fb     gb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58   ; as XMfold_a
XMcascode_b        sb     pcas   fb     vdd    sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   ; as XMcascode_a

* ==============================================================================
* Degeneration
* ==============================================================================
XRdegeneration     sa     sb     vss    sky130_fd_pr__res_high_po w=0.69 l=3180  ; 1.5 MOhm, 0.21 V full scale at the typical trimmed Io

* ==============================================================================
* DC replica
* ==============================================================================

* input and load
XMinput_c          xc     vcm    sc     sc     sky130_fd_pr__nfet_01v8 w=10   l=2   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   ; as XMinput_a
XMload_c           xc     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMload_a

* compensation
XCcomp_c1          vss    xc     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; 8 units, the replica's follower runs at Io/8
XCcomp_c2          vss    xc     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_c1
XCcomp_c3          vss    xc     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_c1
XCcomp_c4          vss    xc     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_c1
XCcomp_c5          vss    xc     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_c1
XCcomp_c6          vss    xc     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_c1
XCcomp_c7          vss    xc     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_c1
XCcomp_c8          vss    xc     vss    vss    sky130_fd_pr__nfet_01v8 w=16   l=16  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   ; as XCcomp_c1

* follower
XMfollower_c       vdd    xc     yc     vss    sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58    ; follower at Io/8, the replica's gate is filtered
XMsink_c1          yc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; one unit, the replica's follower carries no signal

* tail
XMtail_c1          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_c2          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_c3          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_c4          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_c5          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_c6          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_c7          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_c8          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1
XMtail_c9          sc     bf     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    ; as XMtail_a1

* fold
XMfold_c           fc     gc     vdd    vdd    sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58   ; as XMfold_a
XMcascode_c        sc     pcas   fc     vdd    sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   ; as XMcascode_a

* gate filter
* Each capacitor unit has its gate on vdd and its channel and body on gf, in
* an isolated p-well. Without body bias the channel stays 0.47 V or more
* above threshold at every corner, which holds the pole below 40 Hz.
XRfilter_replica   gc     gf     vss    sky130_fd_pr__res_high_po w=0.35 l=50000  ; 50 MOhm, narrow for the least poly area
XCfilter_replica1  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; 10 units of 9 pF, 12000 um2 of gate
XCfilter_replica2  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1
XCfilter_replica3  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1
XCfilter_replica4  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1
XCfilter_replica5  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1
XCfilter_replica6  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1
XCfilter_replica7  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1
XCfilter_replica8  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1
XCfilter_replica9  gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1
XCfilter_replica10 gf     vdd    gf     gf     sky130_fd_pr__nfet_01v8 w=60   l=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58  ; as XCfilter_replica1

* output
XMout_c            oc     gf     vdd    vdd    sky130_fd_pr__pfet_01v8 w=40   l=8   nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58   ; idc output, 320 um2 for flicker
XMoutcascode_c     idc    pcas   oc     vdd    sky130_fd_pr__pfet_01v8 w=10   l=1   nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   ; as XMcascode_a

.ends saptrel_gm
