* =============================================================================
* header_stub.spice               corner settings without device models
* =============================================================================
.temp 27
.param vdd=1.2
