rawfile_rc: RC step written as binary and ASCII raw files
* ----------------------------------------------------------------------------
* rawfile_rc.sp: known RC response for the raw-file reader
* ----------------------------------------------------------------------------

v1 a 0 pwl(0 0 1n 0 1.001u 1) ac 1
r1 a b 1k
c1 b 0 1n

.control
set num_threads=1
tran 10n 6u 0 10n
write rc_binary.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)
set filetype=binary
ac dec 10 1k 10meg
write rc_ac.raw v(b)
.endc
.end
