* Readout channel: every analog block with the bias, and estimated wire loads

.subckt channel IN OUT SHOUT HIT VTH VBL CLKC IREF VDAC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 INJ DAC_ON VDD VSS

* BLOCKS
xbias IREF ibcsa ibk ibsh ibd ibdac VFB VBL VDD VSS bias
xcsa IN OUT VDD VSS ibcsa csa
xkrum IN OUT VFB VDD VSS ibk krummenacher
xshaper OUT SHOUT VBL VDD VSS ibsh shaper
xdisc SHOUT VTH CLKC HIT VDD VSS ibd discriminator
xdac VDAC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 INJ DAC_ON IN VDD VSS ibdac injection_dac

* WIRE LOADS
* IN is short and shielded with VSS metal, so its load goes to VSS alone.
cw_in IN VSS 2f
cw_out OUT VSS 5f
cw_shout SHOUT VSS 10f
cw_vfb VFB VSS 10f
cw_vbl VBL VSS 20f
cw_hit HIT VSS 3f
cw_clkc CLKC VSS 5f
cw_ibcsa ibcsa VSS 10f
cw_ibk ibk VSS 10f
cw_ibsh ibsh VSS 10f
cw_ibd ibd VSS 10f
cw_ibdac ibdac VSS 10f

.ends channel
