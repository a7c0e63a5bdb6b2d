* tail current of colamp_ota under the kit's mismatch at tt, 27 C, against a Pelgrom hand calculation
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../studies/colamp_sizing/tail_mismatch.inc
.end
