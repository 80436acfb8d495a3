* application: the macro fed as in its host, at the reset code 16
.include "../spice/saptrel.spice"

* supplies and inputs through 1 kOhm
vsup   vdd  0    {vdd}
vcms   cms  0    0.9
rcm    cms  vcm  1k
vins   ins  0    dc 0.9 ac 1 sin(0.9 0.2 1k)
rin    ins  vin  1k

* trim pins, code 16
vt4    st4  0    {vdd}
rt4    st4  trim4 1k
vt3    st3  0    0
rt3    st3  trim3 1k
vt2    st2  0    0
rt2    st2  trim2 1k
vt1    st1  0    0
rt1    st1  trim1 1k
vt0    st0  0    0
rt0    st0  trim0 1k

xdut   vdd  0    vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel
cload  vout 0    5p
