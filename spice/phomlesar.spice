* the comparator sees INP = TOPN and INN = TOPP, so OUT = 1 when vdiff is above the DAC level

.include routes.spice

.subckt phomlesar VINP VINN VREF VDDA VSSA CLK SAMPLE TPS DRV_EN BPS CMP_EN
+ DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OUT
xswitchp VINP BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0 SAMPLE VDDA VSSA bootswitch
xswitchn VINN BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 SAMPLE VDDA VSSA bootswitch
xdac TOPP TOPN
+ BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0
+ TPS VCM VDDA VSSA cdac
xcomp TOPN TOPP CLK CMP_EN OUT VDDA VSSA comparator
xbias VCM VREF VDDA VSSA vcm_bias
xdrive DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DRV_EN BPS
+ BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0
+ VREF VDDA VSSA drivers

* routes between the leaves; inner nets of the leaves are reached by their hierarchical names
xtop TOPP TOPN VSSA top_routes
xplates BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 VSSA plate_routes
xcoupling TOPP TOPN xswitchp.g xswitchn.g xdrive.gpp9 xdrive.gnp9 xdrive.gpn9 xdrive.gnn9 top_coupling
.ends phomlesar
