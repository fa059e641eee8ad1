* gmid.sp   drain current, gm, gds and vdsat of nfet_01v8 and pfet_01v8
* ----------------------------------------------------------------------------
* mobstone.integrator.gmid fills in the model section of the corner (the
* lines of its .lib section in the kit's combined library), the temperature,
* one instance and drain source for each length and drain voltage, the
* values saved and the file written. Every device is 10 um wide with its
* source and body on its rail, so a pfet's voltages count down from vdd.

@MODELS@
.option num_threads=1
.temp @TEMP@

Vdd    vdd  0  1.8
Vgn    gn   0  0
Egp    gp   vdd gn 0 -1

@DEVICES@

.control
set wr_singlescale
set wr_vecnames
@SAVES@
dc Vgn 0 1.8 0.01
wrdata @OUT@ @COLUMNS@
.endc

.end
