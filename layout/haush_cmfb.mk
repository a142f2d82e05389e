# haush_cmfb layout: drawn by Magic from the kit generators, pictured by KLayout

.PHONY: layout-haush_cmfb png-haush_cmfb

layout-haush_cmfb: build/layout/haush_cmfb.gds

# Remove the old GDS first, because Magic exits 0 even when the script stops on an error.
build/layout/haush_cmfb.gds: layout/haush_cmfb.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/haush_cmfb.tcl < /dev/null > build/layout/haush_cmfb.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/haush_cmfb.log"; exit 1; }

png-haush_cmfb: doc/haush_cmfb_layout.png

doc/haush_cmfb_layout.png: build/layout/haush_cmfb.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
