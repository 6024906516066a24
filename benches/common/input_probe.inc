* ----------------------------------------------------------------------------
* input_probe.inc  Fundamental of the multiplier's input voltage and current
* ----------------------------------------------------------------------------
* For the front half of a held bench (benches/common/front.inc): each signal
* multiplied by the carrier's cosine and sine, whose averages over whole
* periods give its phasor. The coil current is read across the coil's series
* loss, the match's 2 pi 915 MHz 50 nH / 15.
.param rcoil = {2*3.14159265*915e6*50e-9/15}
BVC    VC      0       v = v(rfin)*cos(2*3.14159265*{freq}*time)
BVS    VS      0       v = v(rfin)*sin(2*3.14159265*{freq}*time)
BIC    IC      0       v = (v(xmatch.rl) - v(rfin))/{rcoil}*cos(2*3.14159265*{freq}*time)
BIS    IS      0       v = (v(xmatch.rl) - v(rfin))/{rcoil}*sin(2*3.14159265*{freq}*time)
.save v(vc) v(vs) v(ic) v(is)
