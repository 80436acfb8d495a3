* loop: output amplifier loop opened in the macro, 5 pF sampling load
* ------------------------------------------------------------------------------
* loop.sp  Output amplifier loop opened in the macro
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
* Macro with the output amplifier's loop open
* ==============================================================================

xdut   vdd 0 vin vcm trim4 trim3 trim2 trim1 trim0 d5 g5 ya ya yb yb yc yc dn dn saptrel_loops
cload  d5    0     5p

* probe
vp5    d5    g5    dc 0 ac 0
ip5    0     g5    dc 0 ac 0

.control
set loops = ( 5 )
set cases = ( 0 1 2 )
.endc
.include margins.inc

.end
