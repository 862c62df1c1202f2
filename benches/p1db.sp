madder p1db bench: input 1 dB compression in both ranges
* A -30 dBm reference, then -20 to -6 dBm in 1 dB steps, available power of the
* 50 ohm source at 1.9 GHz (EMF amplitude sqrt(8 x 50 x P)); LO 1.8 GHz, 0.15 V
* peak a side through 50 ohm a side, common mode 0.95 V; 1 pF on each IF output.
* Low range (the specification's row) and high range (to show the headroom the low
* range buys).  Gear with reltol 1e-4 keeps the steps past compression from stalling.
.include $ROOT/design/madder.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vrf rfs 0 sin(0 10m 1.9e9)
Rrf rfs rf 50
Vlop lops 0 sin(0.95 0.15 1.8e9)
Vlon lons 0 sin(0.95 -0.15 1.8e9)
Rlop lops lop 50
Rlon lons lon 50
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
.control
save ifp ifn xdut.g xdut.tail
let second = 0
foreach range hi lo
  if second > 0
    alter vrng dc=0
  end
  let second = 1
  foreach p 30 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6
    let arf = sqrt(8*50*1e-3*10^(-$p/10))
    alter @vrf[sin] = [ 0 $&arf 1.9e9 ]
    tran 5p 60n 0 5p
    let vg = v(xdut.g)
    let tail = v(xdut.tail)
    write p1db_{$range}_m{$p}.raw ifp ifn vg tail
  end
end
.endc
.end
