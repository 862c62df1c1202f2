madder model bench: LO held at DC, steering curve, operating point and AC
* LO at 0.95 V +- vlo/2 through 50 ohm a side; rng through 1 kohm; 1 pF on each IF output.
* AC from rf, LO balanced, probes g, tail, outp, outn and ifp: each drain carries half of
* M1's current, as on average with the LO running.  A static steered state is not used
* for gm: all of I1 in one load drops that drain about 0.35 V more and the switch enters
* triode.  A +-1 A AC current into outp and outn gives the load and the buffer.  Last,
* the LO held at its crest on the p side (1.10 V, 0.80 V) and a DC current into outp swept
* to walk that drain down through the switch's triode edge, where the tail follows it.
* High range, then low range.
Vdd vdd 0 {vdd}
Vrf rfs 0 dc 0 ac 0
Rrf rfs rf 50
Vlo vlo 0 dc 0
Blop lops 0 v = 0.95 + 0.5 * v(vlo)
Blon lons 0 v = 0.95 - 0.5 * v(vlo)
Rlop lops lop 50
Rlon lons lon 50
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
* rsil replicas of RL and R2 at this corner: M1's current from the loads' DC drops
Irl 0 nrl 100u
XRLrep nrl 0 0 rsil w=2e-6 l=72e-6
Ir2 0 nr2 100u
XR2rep nr2 0 0 rsil w=0.5e-6 l=275e-6
Iinp 0 xdut.outp dc 0 ac 0
Iinn 0 xdut.outn dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
set filetype = ascii
foreach rv 1 0
  if $rv = 0
    alter vrng dc = 0
    set range = lo
  else
    set range = hi
  end

  * steering curve
  dc vlo -0.6 0.6 0.01
  let outd = v(xdut.outp) - v(xdut.outn)
  let idd = -i(vdd)
  let ifd = v(ifp) - v(ifn)
  wrdata steer_{$range}.txt outd idd ifd

  * operating point, LO balanced
  alter vlo dc = 0
  op
  let vdd = v(vdd)
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  let idd = -i(vdd)
  let ifp = v(ifp)
  let ifn = v(ifn)
  let tail = v(xdut.tail)
  let rl = v(nrl) / 100u
  let r2 = v(nr2) / 100u
  wrdata op_{$range}.txt vdd outp outn idd ifp ifn tail rl r2

  * AC from rf, LO balanced
  alter vrf acmag = 1
  ac dec 40 1e6 4e9
  let g_re = real(v(xdut.g))
  let g_im = imag(v(xdut.g))
  let rf_re = real(v(rf))
  let rf_im = imag(v(rf))
  let tail_re = real(v(xdut.tail))
  let tail_im = imag(v(xdut.tail))
  let outs_re = real(v(xdut.outp) + v(xdut.outn))
  let outs_im = imag(v(xdut.outp) + v(xdut.outn))
  wrdata acrf_{$range}.txt g_re g_im rf_re rf_im tail_re tail_im outs_re outs_im

  * AC current into the drains
  alter vrf acmag = 0
  alter iinp acmag = 1
  alter iinn acmag = -1
  ac dec 40 1e5 4e9
  let outd_re = real(v(xdut.outp) - v(xdut.outn))
  let outd_im = imag(v(xdut.outp) - v(xdut.outn))
  let ifd_re = real(v(ifp) - v(ifn))
  let ifd_im = imag(v(ifp) - v(ifn))
  wrdata acload_{$range}.txt outd_re outd_im ifd_re ifd_im
  alter iinp acmag = 0
  alter iinn acmag = 0

  * triode edge, LO at its crest
  alter vlo dc = 0.3
  dc iinp 3m -6m -20u
  let outp = v(xdut.outp)
  let tail = v(xdut.tail)
  let lop = v(lop)
  wrdata edge_{$range}.txt outp tail lop
  alter iinp dc = 0
  alter vlo dc = 0
end
.endc
.end
