* tail current of colamp_ota under the kit's mismatch at ss, -40 C (typical resistors), against a Pelgrom hand calculation
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss_mm
.temp -40
.include ../../studies/colamp_sizing/tail_mismatch.inc
.end
