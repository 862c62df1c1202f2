madder op bench: the gain chain's hand-table figures, LO frozen in one steered state
* lop 1.1 V, lon 0.8 V (the LO crest: 0.95 V +- 0.15 V) through 50 ohm, high range;
* M1's gm/I, the load's DC drop V_R and the resistance it implies, the IF pole of the
* frozen path and the buffer's gain A_sf at 100 MHz.  The conversion efficiency eta
* follows from these and the mix bench's gain (design notes, the hand table).
.include $ROOT/design/madder.spice
Vdd vdd 0 {vdd}
Vrf rfs 0 0 ac 1
Rrf rfs rf 50
Vlop lops 0 1.1
Vlon lons 0 0.8
Rlop lops lop 50
Rlon lons lon 50
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
.control
op
let gm_over_i = @n.xdut.xgm.xm1.nsg13_lv_nmos[gm]/@n.xdut.xgm.xm1.nsg13_lv_nmos[ids]
let v_r = v(vdd) - (v(xdut.outp)+v(xdut.outn))/2
let rl_ohm = 2*v_r/@n.xdut.xgm.xm1.nsg13_lv_nmos[ids]
print gm_over_i v_r rl_ohm
ac lin 801 5e6 4.005e9
let hout = abs(v(xdut.outp)/v(xdut.xgm.g))
let asfv = abs(v(ifp)/v(xdut.outp))
meas ac h100 find hout at=1e8
meas ac h0 find hout at=5e6
meas ac a_sf find asfv at=1e8
let h3 = h0/sqrt(2)
meas ac fpole when hout=h3
let h_frozen = h100
let fp_mhz = fpole/1e6
print h_frozen a_sf fp_mhz
.endc
.end
