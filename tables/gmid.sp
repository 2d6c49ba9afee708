gm/ID sweep of sg13_lv_@TYPE@ at W = 10 um
.lib cornerMOSlv.lib @LIB@
.temp @TEMP@
.param vdd=@VDD@

vsupply top 0 {vdd}
@GATE@

* one device a length, drains held at vdd/2
@DEVICES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save @VECTORS@
dc vgate @VSTART@ @VSTOP@ @VSTEP@
wrdata @OUT@ @VECTORS@
.endc
.end
