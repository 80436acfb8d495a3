* ------------------------------------------------------------------------------
* saptrel.spice  Saptrel top level with estimated wire loads
* ------------------------------------------------------------------------------

.include saptrel_ptat.spice
.include saptrel_trimdac.spice
.include saptrel_gm.spice
.include saptrel_core.spice
.include saptrel_tia.spice

.subckt saptrel vdd vss vin vcm trim4 trim3 trim2 trim1 trim0 vout

* ==============================================================================
* Blocks
* ==============================================================================

xptat  vdd vss iref ibgm ibtia saptrel_ptat
xdac   vdd vss iref trim4 trim3 trim2 trim1 trim0 iox iox iox ioo ioo iin iin iob saptrel_trimdac
xgm    vdd vss vin vcm ibgm iin idc saptrel_gm
xcore  vdd vss iin iox ioo iob iout saptrel_core
xtia   vdd vss iout idc vcm ibtia vout vout saptrel_tia

* ==============================================================================
* Wire loads
* ==============================================================================

* Estimated from a floorplan with the core in the middle: about 0.1 fF/um of
* metal 2 plus pin loads.
cw_iref   iref   vss  20f
cw_ibgm   ibgm   vss  30f
cw_ibtia  ibtia  vss  30f
cw_iox    iox    vss  40f
cw_ioo    ioo    vss  40f
cw_iin    iin    vss  40f
cw_iob    iob    vss  30f
cw_idc    idc    vss  40f
cw_iout   iout   vss  40f
cw_vout   vout   vss  20f

.ends saptrel
