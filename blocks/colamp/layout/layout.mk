# layout: one Magic script a cell

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/mag/colamp.mag $(BUILD)/gds/colamp.gds \
	$(BUILD)/mag/colamp_x3.mag $(BUILD)/gds/colamp_x3.gds \
	$(BUILD)/mag/colamp_ota.mag $(BUILD)/gds/colamp_ota.gds \
	$(BUILD)/mag/colamp_bias.mag $(BUILD)/gds/colamp_bias.gds \
	$(BUILD)/mag/colamp_bias_x3.mag $(BUILD)/gds/colamp_bias_x3.gds \
	$(BUILD)/mag/colamp_caps.mag $(BUILD)/gds/colamp_caps.gds \
	$(BUILD)/mag/colamp_caps_x3.mag $(BUILD)/gds/colamp_caps_x3.gds \
	$(BUILD)/mag/colamp_switch.mag $(BUILD)/gds/colamp_switch.gds \
	$(BUILD)/mag/colamp_switch_x3.mag $(BUILD)/gds/colamp_switch_x3.gds

# Magic exits 0 even when the script stops on an error, so the outputs are
# removed first and must exist afterwards. The cell's script comes first,
# since Magic runs only $<.
$(BUILD)/mag/%.mag $(BUILD)/gds/%.gds: blocks/colamp/layout/%.tcl blocks/colamp/layout/draw.tcl
	rm -f $(BUILD)/mag/$*.mag $(BUILD)/gds/$*.gds
	$(MAGIC) $< < /dev/null
	test -s $(BUILD)/mag/$*.mag && test -s $(BUILD)/gds/$*.gds

# three columns of a built cell at the array pitch
$(BUILD)/mag/%_x3.mag $(BUILD)/gds/%_x3.gds: blocks/colamp/layout/colamp_x3.tcl $(BUILD)/mag/%.mag
	rm -f $(BUILD)/mag/$*_x3.mag $(BUILD)/gds/$*_x3.gds
	COLUMN=$* $(MAGIC) $< < /dev/null
	test -s $(BUILD)/mag/$*_x3.mag && test -s $(BUILD)/gds/$*_x3.gds

# the whole column reads the built cells
$(BUILD)/mag/colamp.mag $(BUILD)/gds/colamp.gds: \
	$(foreach cell,colamp_bias colamp_ota colamp_switch colamp_caps,$(BUILD)/mag/$(cell).mag)
