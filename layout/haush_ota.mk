# haush_ota layout: drawn by Magic from the kit generators, pictured by KLayout

.PHONY: layout-haush_ota png-haush_ota

layout-haush_ota: build/layout/haush_ota.gds

# Remove the old GDS first, because Magic exits 0 even when the script stops on an error.
build/layout/haush_ota.gds: layout/haush_ota.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/haush_ota.tcl < /dev/null > build/layout/haush_ota.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/haush_ota.log"; exit 1; }

png-haush_ota: doc/haush_ota_layout.png

doc/haush_ota_layout.png: build/layout/haush_ota.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
