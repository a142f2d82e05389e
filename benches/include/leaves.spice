* Leaf cells for the analog configurations
* A configuration drops these copies of the cells that it supplies itself, so the
* models configuration takes every leaf from its own library. The drawn OTA and
* CMFB come extracted, because each analog configuration judges one of them on its
* own layout with the other drawn beside it.
.include ../../build/xschem/haush_path.spice
.include ../../build/xschem/haush_bias.spice
.include ../../build/xschem/haush_trim.spice
.include ../../build/xschem/haush_preamp.spice
.include ../../build/xschem/haush_latch.spice
.include ../../build/xschem/haush_drv.spice
.include ../../build/extracted/haush_ota.spice
.include ../../build/extracted/haush_cmfb.spice
