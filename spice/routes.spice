* routes between the drawn leaves, estimated until the macro that places them is extracted

* top-plate routes from the array's inner edge to the comparator inputs
.subckt top_routes TOPP TOPN VSSA
cwtp TOPP VSSA 30f
cwtn TOPN VSSA 30f
.ends top_routes

* each bottom plate's strap to its driver slice and to its sampling segment, 20 fF a route on
* the wide straps of bits 9 to 7 and 5 fF on the rest
.subckt plate_routes BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 VSSA
cp10 BPP10 VSSA 10f
cp9 BPP9 VSSA 40f
cp8 BPP8 VSSA 40f
cp7 BPP7 VSSA 40f
cp6 BPP6 VSSA 10f
cp5 BPP5 VSSA 10f
cp4 BPP4 VSSA 10f
cp3 BPP3 VSSA 10f
cp2 BPP2 VSSA 10f
cp1 BPP1 VSSA 10f
cp0 BPP0 VSSA 10f
cn10 BPN10 VSSA 10f
cn9 BPN9 VSSA 40f
cn8 BPN8 VSSA 40f
cn7 BPN7 VSSA 40f
cn6 BPN6 VSSA 10f
cn5 BPN5 VSSA 10f
cn4 BPN4 VSSA 10f
cn3 BPN3 VSSA 10f
cn2 BPN2 VSSA 10f
cn1 BPN1 VSSA 10f
cn0 BPN0 VSSA 10f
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
