* ==============================================================================
* saptrel_tia.spice  --  output transimpedance amplifier, 2 MOhm
* ==============================================================================

.subckt saptrel_tia vdd vss inn idc vcm ibias out fb

* ------------------------------------------------------------------------------
* Replica current join
* ------------------------------------------------------------------------------
* idc and inn are one net in layout. SPICE cannot merge two ports of a
* subcircuit, so the wire is written as a 1 Ohm resistor.
Rwire idc inn 1

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* unit 2/4 at 100 nA, long L for mirror accuracy and low Vds headroom
XMbias  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}

* tail, two units for 200 nA
XMtail1 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMtail2 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}

* output sink, ten units for 1 uA (five double-width copies)
XMsink1 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XMsink2 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XMsink3 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XMsink4 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XMsink5 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* input pair, 8/4 for flicker noise and 0.6 mV sigma offset; inn drives the
* diode side so that the whole amplifier inverts from inn to out
XMinn   diode inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1
+ ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)}
XMvcm   stage1 vcm tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1
+ ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)}

* mirror load, wide to keep Vsg low at ss_cold and the mirror pole above 1 MHz
XMload1 diode  diode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMload2 stage1 diode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
* common-source driver, 1 uA; L=1 keeps the gate load on stage1 small
XMdrive out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1
+ ad={0.29*20} as={0.29*20} pd={2*(20+0.29)} ps={2*(20+0.29)}

* Rz (1.3 MOhm) is far above 1/gm of the driver (50 kOhm). Its left-half-plane
* zero near 240 kHz gives back the phase that the 4 pF at inn takes out of the
* feedback factor between 20 and 100 kHz.
XRz1    stage1 zero1 vss sky130_fd_pr__res_high_po w=0.69 l=1400
XRz2    zero1  zero2 vss sky130_fd_pr__res_high_po w=0.69 l=1400

* Miller capacitor, 0.5 pF, loop crossover about 165 kHz at tt
XCc     zero2  out   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* Rf is split in eight segments of 250 kOhm so that its substrate
* capacitance (about 0.3 pF in all) is spread along the body
XRf1 inn  rf1  vss sky130_fd_pr__res_high_po w=0.69 l=529.5
XRf2 rf1  rf2  vss sky130_fd_pr__res_high_po w=0.69 l=529.5
XRf3 rf2  rf3  vss sky130_fd_pr__res_high_po w=0.69 l=529.5
XRf4 rf3  rf4  vss sky130_fd_pr__res_high_po w=0.69 l=529.5
XRf5 rf4  rf5  vss sky130_fd_pr__res_high_po w=0.69 l=529.5
XRf6 rf5  rf6  vss sky130_fd_pr__res_high_po w=0.69 l=529.5
XRf7 rf6  rf7  vss sky130_fd_pr__res_high_po w=0.69 l=529.5
XRf8 rf7  fb   vss sky130_fd_pr__res_high_po w=0.69 l=529.5

* Cf, 0.9 pF, closed-loop -3 dB near 107 kHz
XCf  inn  fb  sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

.ends saptrel_tia
