* conveyor_dc : Z/X transfer and device headroom over input CM
* Core and conveyor with the choppers held straight; a stand-in bias current.
.include $ROOT/benches/stubs_dc.inc
