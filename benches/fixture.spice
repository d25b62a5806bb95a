* ============================================================================
* fixture.spice    Channel, sensor pad, drivers and loads of the channel benches
* ============================================================================
.include ../netlist/channel.spice
.include drivers.spice

* Sensor pad
cpad in 0 120f
