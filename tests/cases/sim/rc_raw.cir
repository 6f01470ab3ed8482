* A small RC deck whose binary raw file the raw reader must read back.
V1 in 0 PULSE(0 1 1n 1n 1n 10n 20n)
R1 in out 1k
C1 out 0 1p
.control
tran 0.1n 40n 0 0.1n
set filetype=binary
write rc.raw allv i(v1)
echo COVAST_END
quit 0
.endc
.end
