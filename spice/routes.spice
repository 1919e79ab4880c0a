* routes between the drawn leaves, estimated until the macro that places them is extracted

* top-plate routes from the array's inner edge to the comparator inputs
.subckt top_routes TOPP TOPN VSSA
cwtp TOPP VSSA 30f
cwtn TOPN VSSA 30f
.ends top_routes

* each bottom plate's strap to its driver slice and to its sampling segment: 20 fF for the wide
* straps of bits 9 to 7, 5 fF for the rest
.subckt plate_routes BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 VSSA
cdp10 BPP10 VSSA 5f
cdp9 BPP9 VSSA 20f
cdp8 BPP8 VSSA 20f
cdp7 BPP7 VSSA 20f
cdp6 BPP6 VSSA 5f
cdp5 BPP5 VSSA 5f
cdp4 BPP4 VSSA 5f
cdp3 BPP3 VSSA 5f
cdp2 BPP2 VSSA 5f
cdp1 BPP1 VSSA 5f
cdp0 BPP0 VSSA 5f
cdn10 BPN10 VSSA 5f
cdn9 BPN9 VSSA 20f
cdn8 BPN8 VSSA 20f
cdn7 BPN7 VSSA 20f
cdn6 BPN6 VSSA 5f
cdn5 BPN5 VSSA 5f
cdn4 BPN4 VSSA 5f
cdn3 BPN3 VSSA 5f
cdn2 BPN2 VSSA 5f
cdn1 BPN1 VSSA 5f
cdn0 BPN0 VSSA 5f
csp10 BPP10 VSSA 5f
csp9 BPP9 VSSA 20f
csp8 BPP8 VSSA 20f
csp7 BPP7 VSSA 20f
csp6 BPP6 VSSA 5f
csp5 BPP5 VSSA 5f
csp4 BPP4 VSSA 5f
csp3 BPP3 VSSA 5f
csp2 BPP2 VSSA 5f
csp1 BPP1 VSSA 5f
csp0 BPP0 VSSA 5f
csn10 BPN10 VSSA 5f
csn9 BPN9 VSSA 20f
csn8 BPN8 VSSA 20f
csn7 BPN7 VSSA 20f
csn6 BPN6 VSSA 5f
csn5 BPN5 VSSA 5f
csn4 BPN4 VSSA 5f
csn3 BPN3 VSSA 5f
csn2 BPN2 VSSA 5f
csn1 BPN1 VSSA 5f
csn0 BPN0 VSSA 5f
.ends plate_routes

* a top plate beside its own side's boosted gate, which falls by VIN + VDDA after the top plates
* open, and the gate nets of its bit 9 driver slice, which swing with the MSB. extracted side by
* side, 1 um apart, the leaves show no coupling, so these allow for the macro's routes
.subckt top_coupling TOPP TOPN GP GN GPP9 GNP9 GPN9 GNN9
ccgp TOPP GP 3.6f
ccgn TOPN GN 3.6f
ccpp TOPP GPP9 0.1f
ccpn TOPP GNP9 0.1f
ccnp TOPN GPN9 0.1f
ccnn TOPN GNN9 0.1f
.ends top_coupling
