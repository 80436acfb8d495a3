* local: transconductor and core loops opened in the macro
* ------------------------------------------------------------------------------
* local.sp  Local loops of the transconductor and the core
* ------------------------------------------------------------------------------

.include ../spice/saptrel.spice

* ==============================================================================
* Supplies, inputs and trim pins
* ==============================================================================

vsup   vdd   0     {vdd}
vcms   cms   0     0.9
rcm    cms   vcm   1k
vins   ins   0     0.9
rin    ins   vin   1k

vt4    st4   0     0
rt4    st4   trim4 1k
vt3    st3   0     0
rt3    st3   trim3 1k
vt2    st2   0     0
rt2    st2   trim2 1k
vt1    st1   0     0
rt1    st1   trim1 1k
vt0    st0   0     0
rt0    st0   trim0 1k

* ==============================================================================
* Macro with the local loops open
* ==============================================================================

* loops: 1 signal side, 2 reference side, 3 replica, 4 the core's follower
xdut   vdd 0 vin vcm trim4 trim3 trim2 trim1 trim0 vout vout d1 g1 d2 g2 d3 g3 d4 g4 saptrel_loops
cload  vout  0     5p

* probes
vp1    d1    g1    dc 0 ac 0
ip1    0     g1    dc 0 ac 0
vp2    d2    g2    dc 0 ac 0
ip2    0     g2    dc 0 ac 0
vp3    d3    g3    dc 0 ac 0
ip3    0     g3    dc 0 ac 0
vp4    d4    g4    dc 0 ac 0
ip4    0     g4    dc 0 ac 0

* Moves the follower's sink ms away from Iout, as IC1 does near fc at full scale.
isink  0     xdut.xcore.n  dc 0

.control
set loops = ( 1 2 3 4 )
set cases = ( 0 1 2 3 4 )
.endc
.include margins.inc

.end
