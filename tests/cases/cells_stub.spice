* =============================================================================
* cells_stub.spice                no leaf cells for the stand-in core
* =============================================================================
