Kabsar DAC: charge of each bit onto the top plate of the drawn array
* ----------------------------------------------------------------------------
* dac_weights.sp: bit weights of the drawn DAC array
* ----------------------------------------------------------------------------

.param vref=1.0 vcm=0.5

* ---- Array
* The top plate floats, tied to vcm only through 10 GOhm for the operating
* point, so each bottom-plate step moves it by the bit's share of the array's
* charge. Between steps the tie moves it by under 0.002 of a unit.
vtop  topsrc 0 {vcm}
rtop  topsrc top 10G
xdac  top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 kabsar_dac

* ---- Bottom-plate steps
* Each net steps from vss to vref through 100 Ohm with a 1 ns edge, one every
* 100 ns, while the others hold.
vb9 s9 0 pwl(0 0 100n 0 101n {vref})
vb8 s8 0 pwl(0 0 200n 0 201n {vref})
vb7 s7 0 pwl(0 0 300n 0 301n {vref})
vb6 s6 0 pwl(0 0 400n 0 401n {vref})
vb5 s5 0 pwl(0 0 500n 0 501n {vref})
vb4 s4 0 pwl(0 0 600n 0 601n {vref})
vb3 s3 0 pwl(0 0 700n 0 701n {vref})
vb2 s2 0 pwl(0 0 800n 0 801n {vref})
vb1 s1 0 pwl(0 0 900n 0 901n {vref})
vb0 s0 0 pwl(0 0 1000n 0 1001n {vref})
vbd sd 0 pwl(0 0 1100n 0 1101n {vref})
rb9 s9 b9 100
rb8 s8 b8 100
rb7 s7 b7 100
rb6 s6 b6 100
rb5 s5 b5 100
rb4 s4 b4 100
rb3 s3 b3 100
rb2 s2 b2 100
rb1 s1 b1 100
rb0 s0 b0 100
rbd sd bd 100

.control
set num_threads=1
tran 0.1n 1200n 0 1n
meas tran before9 find v(top) at=95n
meas tran after9 find v(top) at=190n
meas tran before8 find v(top) at=195n
meas tran after8 find v(top) at=290n
meas tran before7 find v(top) at=295n
meas tran after7 find v(top) at=390n
meas tran before6 find v(top) at=395n
meas tran after6 find v(top) at=490n
meas tran before5 find v(top) at=495n
meas tran after5 find v(top) at=590n
meas tran before4 find v(top) at=595n
meas tran after4 find v(top) at=690n
meas tran before3 find v(top) at=695n
meas tran after3 find v(top) at=790n
meas tran before2 find v(top) at=795n
meas tran after2 find v(top) at=890n
meas tran before1 find v(top) at=895n
meas tran after1 find v(top) at=990n
meas tran before0 find v(top) at=995n
meas tran after0 find v(top) at=1090n
meas tran befored find v(top) at=1095n
meas tran afterd find v(top) at=1190n
let move9 = after9 - before9
let move8 = after8 - before8
let move7 = after7 - before7
let move6 = after6 - before6
let move5 = after5 - before5
let move4 = after4 - before4
let move3 = after3 - before3
let move2 = after2 - before2
let move1 = after1 - before1
let move0 = after0 - before0
let moved = afterd - befored
echo "weights: $&move9 $&move8 $&move7 $&move6 $&move5 $&move4 $&move3 $&move2 $&move1 $&move0 $&moved" > dac_weights.steps
.endc

.end
