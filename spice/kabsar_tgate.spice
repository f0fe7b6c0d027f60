* ----------------------------------------------------------------------------
* kabsar_tgate.spice: CMOS transmission gate
* ----------------------------------------------------------------------------
* The defaults are the input switch of one bottom plate. Its on-resistance at
* slow peaks near 9 kOhm at 0.6 V, so the 5 pF MSB plate tracks with a tau near
* 50 ns. The channel lengths sit at the kit's conductance peak (the lv devices
* show a reverse short-channel effect, so 0.13 um conducts less than 0.3 um).
* enb, the complement of en, is shared by every switch of a bank and comes
* from the caller's buffer.

.subckt kabsar_tgate a b en enb vdd vss nw=2u nl=0.3u pw=4u pl=0.5u

* ---- Switch
xmn a en  b vss sg13_lv_nmos w={nw} l={nl} ng=1 as={nw*0.34u} ad={nw*0.34u} ps={2*(nw+0.34u)} pd={2*(nw+0.34u)}
xmp a enb b vdd sg13_lv_pmos w={pw} l={pl} ng=1 as={pw*0.34u} ad={pw*0.34u} ps={2*(pw+0.34u)} pd={2*(pw+0.34u)}

.ends kabsar_tgate
