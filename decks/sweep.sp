@TITLE@
@CIRCUIT@

vport1 @PORT1@ 0 DC 0 AC 0
vport2 @PORT2@ 0 DC 0 AC 0
vport3 @PORT3@ 0 DC 0 AC 0
vport4 @PORT4@ 0 DC 0 AC 0

.control
set num_threads=1
set numdgt=16
alter vport1 acmag = 1
@ANALYSIS@
wrdata column1.txt i(vport1) i(vport2) i(vport3) i(vport4)
alter vport1 acmag = 0
alter vport2 acmag = 1
@ANALYSIS@
wrdata column2.txt i(vport1) i(vport2) i(vport3) i(vport4)
alter vport2 acmag = 0
alter vport3 acmag = 1
@ANALYSIS@
wrdata column3.txt i(vport1) i(vport2) i(vport3) i(vport4)
alter vport3 acmag = 0
alter vport4 acmag = 1
@ANALYSIS@
wrdata column4.txt i(vport1) i(vport2) i(vport3) i(vport4)
echo "MELTEND"
quit
.endc
.end
