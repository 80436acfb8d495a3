* ------------------------------------------------------------------------------
* saptrel_tia.spice  Output transimpedance amplifier, 1.5 MOhm
* ------------------------------------------------------------------------------

.subckt saptrel_tia vdd vss inn vcm ibias out fb

* ==============================================================================
* Bias mirror
* ==============================================================================
* bias diode
XMbias  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}  ; unit 2/4 at 100 nA, long L for mirror accuracy at low Vds

* tail
XMtail1 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}  ; two units for the 200 nA tail
XMtail2 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}  ; as XMtail1

* output sink
XMsink1 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}  ; double unit, five give the 1 uA sink
XMsink2 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}  ; as XMsink1
XMsink3 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}  ; as XMsink1
XMsink4 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}  ; as XMsink1
XMsink5 out   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}  ; as XMsink1

* ==============================================================================
* First stage
* ==============================================================================
* input pair
* inn drives the diode side, so the whole amplifier inverts from inn to out.
XMinn   diode inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1
+ ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)}  ; 32 um2 for flicker and 0.6 mV offset sigma
XMvcm   stage1 vcm tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1
+ ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)}  ; as XMinn

* mirror load
XMload1 diode  diode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}  ; wide for low Vsg at ss_cold and a mirror pole above 1 MHz
XMload2 stage1 diode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}  ; as XMload1

* ==============================================================================
* Output stage and compensation
* ==============================================================================
* common-source driver
XMdrive out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1
+ ad={0.29*20} as={0.29*20} pd={2*(20+0.29)} ps={2*(20+0.29)}  ; 1 uA, L=1 keeps the gate load on stage1 small

* Rz (470 kOhm) is well above 1/gm of the driver (about 30 kOhm), so its
* zero lies in the left half plane near 400 kHz and returns the phase of the
* driver's pole into the 5 pF load.
XRz1    stage1 zero1 vss sky130_fd_pr__res_high_po w=0.69 l=500  ; half of Rz, 235 kOhm
XRz2    zero1  zero2 vss sky130_fd_pr__res_high_po w=0.69 l=500  ; as XRz1

* Miller capacitor
XCc     zero2  out   sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; 0.8 pF puts the crossover near 500 kHz, below the driver's pole

* ==============================================================================
* Feedback network
* ==============================================================================
* Rf equals the transconductor's degeneration, so the passband gain is 0 dB
* at every code and corner. It is split in six segments of 250 kOhm so that
* its substrate capacitance (about 0.2 pF in all) is spread along the body.
XRf1 inn  rf1  vss sky130_fd_pr__res_high_po w=0.69 l=529.5  ; one sixth of Rf, 250 kOhm
XRf2 rf1  rf2  vss sky130_fd_pr__res_high_po w=0.69 l=529.5  ; as XRf1
XRf3 rf2  rf3  vss sky130_fd_pr__res_high_po w=0.69 l=529.5  ; as XRf1
XRf4 rf3  rf4  vss sky130_fd_pr__res_high_po w=0.69 l=529.5  ; as XRf1
XRf5 rf4  rf5  vss sky130_fd_pr__res_high_po w=0.69 l=529.5  ; as XRf1
XRf6 rf5  fb   vss sky130_fd_pr__res_high_po w=0.69 l=529.5  ; as XRf1

* feedback capacitor
XCf  inn  fb  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3  ; 1.2 pF, with Rf a pole near 90 kHz at typical

.ends saptrel_tia
