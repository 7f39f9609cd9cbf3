* Readout channel: every analog block with the bias, and estimated wire loads outside the drawn core

.subckt channel IN OUT SHOUT HIT VTH VBL CLKC IREF VDAC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 INJ DAC_ON VDD VSS

* BLOCKS
xbias IREF ibcsa ibk ibsh ibd ibdac VFB VBL VDD VSS bias
xfront IN OUT VFB VDD VSS ibcsa ibk frontend
xshaper OUT SHOUT VBL VDD VSS ibsh shaper
xdisc SHOUT VTH CLKC HIT VDD VSS ibd discriminator
xdac VDAC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 INJ DAC_ON IN VDD VSS ibdac injection_dac

* WIRE LOADS
* Estimates for the wiring outside the drawn core, whose own wiring comes from its extraction. IN joins the
* bump and the injection capacitor to the core, shielded with VSS metal, and OUT runs from the core to R1.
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
