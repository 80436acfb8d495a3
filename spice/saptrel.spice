* ------------------------------------------------------------------------------
* saptrel.spice  Saptrel top level with estimated wire loads
* ------------------------------------------------------------------------------

.include saptrel_ptat.spice
.include saptrel_trimdac.spice
.include saptrel_gm.spice
.include saptrel_core.spice
.include saptrel_tia.spice

* ==============================================================================
* Macro
* ==============================================================================

* The loop pairs are joined here, one level above the blocks, so that the
* stability benches open each loop of the very same netlist.
.subckt saptrel vdd vss vin vcm trim4 trim3 trim2 trim1 trim0 vout
xmacro vdd vss vin vcm trim4 trim3 trim2 trim1 trim0 vout vout ya ya yb yb yc yc dn dn saptrel_loops
.ends saptrel

* ==============================================================================
* Blocks with every local loop open
* ==============================================================================

.subckt saptrel_loops vdd vss vin vcm trim4 trim3 trim2 trim1 trim0 vout fb
+ ya ga yb gb yc gc dn dg

xptat  vdd vss iref ibtia saptrel_ptat
xdac   vdd vss iref trim4 trim3 trim2 trim1 trim0 iox iox iox ioo ioo iin iin iob ibgm saptrel_trimdac
xgm    vdd vss vin vcm ibgm iin inn ya ga yb gb yc gc saptrel_gm
xcore  vdd vss iin iox ioo iob inn dn dg saptrel_core
xtia   vdd vss inn vcm ibtia vout fb saptrel_tia

* wire loads
* Estimated from a floorplan with the core in the middle: about 0.1 fF/um of
* metal 2 plus pin loads.
cw_iref   iref   vss  20f
cw_ibgm   ibgm   vss  30f
cw_ibtia  ibtia  vss  30f
cw_iox    iox    vss  40f
cw_ioo    ioo    vss  40f
cw_iin    iin    vss  40f
cw_iob    iob    vss  30f
cw_idc    inn    vss  40f  ; replica route into inn
cw_iout   inn    vss  40f  ; core output route into inn
cw_vout   vout   vss  20f

.ends saptrel_loops
