* application: the macro fed as in its host, at the reset code 16 unless code is set
.include "../spice/saptrel.spice"

* supplies and inputs through 1 kOhm
vsup   vdd  0    {vdd}
vcms   cms  0    0.9
rcm    cms  vcm  1k
vins   ins  0    dc 0.9 ac 1 sin(0.9 0.2 1k)
rin    ins  vin  1k

* trim pins
.param code = 16
vt4    st4  0    {vdd*(floor(code/16) - 2*floor(code/32))}
rt4    st4  trim4 1k
vt3    st3  0    {vdd*(floor(code/8) - 2*floor(code/16))}
rt3    st3  trim3 1k
vt2    st2  0    {vdd*(floor(code/4) - 2*floor(code/8))}
rt2    st2  trim2 1k
vt1    st1  0    {vdd*(floor(code/2) - 2*floor(code/4))}
rt1    st1  trim1 1k
vt0    st0  0    {vdd*(floor(code/1) - 2*floor(code/2))}
rt0    st0  trim0 1k

xdut   vdd  0    vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel
cload  vout 0    5p
