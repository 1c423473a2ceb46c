* ----------------------------------------------------------------------------
* routes.inc   route loads on the stage of a transient bench
* ----------------------------------------------------------------------------

* Included by each transient deck after stage.inc. A deck of the whole
* extracted stage leaves it out, since the extraction holds the routes.

.include route_loads.inc

xroutes xdut.sump xdut.sumn outp outn xdut.phi1 xdut.phi1b xdut.phi1e xdut.phi1eb xdut.phi2 xdut.phi2b
+       xdut.phi2f xdut.phi2fb xdut.phi2r xdut.phi2rb xdut.g4 xdut.g4b vss bg_stage_routes
