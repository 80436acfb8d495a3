# Layout of the fold cascodes

The first layout stacked each pfet cascode of the three folds on its 40/4 mirror device in one diffusion, inside the
n-well of the mirror devices. LVS found ten pfet bodies on vdd where the schematic ties each cascode's body to its own
source (pb0 to pb4, po0 to po2, px0 and px2). A shared diffusion cannot give a device its own body. Each cascode now
sits in an n-well of its own, tied by its n-tap ring to its source net, beside the interdigitated mirror devices.
`signoff run signoff/saptrel_core.toml` then matched all 151 devices.
