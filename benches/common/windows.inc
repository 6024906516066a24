* ----------------------------------------------------------------------------
* windows.inc  Per-microsecond windows of a start and settle record
* ----------------------------------------------------------------------------
* The deck sets kind, vhold and the RF source, and names the multiplier
* xip.xrect. For every 200-period window that ends on a whole microsecond
* it prints "window T FIGURE VAUX-G5 VAUX-G6", then the figure at the
* record's end and the last window outside the settle tolerance of its
* kind (1 efficiency in %, 0.1 point; 2 current in uA, 0.75%; 3 light-load
* net current in nA, 4 nA; 4 smallest stage step in V, 2 mV).
BKKIND  KKIND  0       v = {kind}
BKTRF   KTRF   0       v = {trf}
BKHOLD  KHOLD  0       v = {vhold}

.tran {tstep} {tfirst} 0 {tstep}

.control
save i(vhold) v(kfreq) v(kpav) v(kfirst) v(kkind) v(khold) v(ktrf)
+ v(xip.xrect.vaux) v(xip.xrect.g5) v(xip.xrect.g6) v(vstore)
+ v(xip.xrect.h1) v(xip.xrect.h2) v(xip.xrect.h3) v(xip.xrect.h4) v(xip.xrect.h5)
run

let kind   = v(kkind)[0]
if kind < 0.5 | kind > 4.5
  echo "error: kind must be 1 to 4"
  quit 1
end
let window = 200/v(kfreq)[0]
let trf    = v(ktrf)[0]
let count  = floor((v(kfirst)[0] - trf)/1u + 0.5)
let figure = 0*vector(count)
let k = 0
while k < count
  let tend   = trf + (k + 1)*1u
  let tbegin = tend - window
  meas tran inet avg i(vhold) from=$&tbegin to=$&tend
  meas tran vaux avg v(xip.xrect.vaux) from=$&tbegin to=$&tend
  meas tran vg5  avg v(xip.xrect.g5)   from=$&tbegin to=$&tend
  meas tran vg6  avg v(xip.xrect.g6)   from=$&tbegin to=$&tend

  * smallest stage step, held node to held node
  let hlow = 0
  let step_min = 10
  foreach stage 1 2 3 4 5 6
    if $stage = 6
      let hhigh = v(khold)[0]
    else
      meas tran hhigh avg v(xip.xrect.h$stage) from=$&tbegin to=$&tend
    end
    let step_min = min(step_min, hhigh - hlow)
    let hlow = hhigh
  end

  if abs(kind - 1) < 0.5
    let figure[k] = 100*inet*v(khold)[0]/v(kpav)[0]
  end
  if abs(kind - 2) < 0.5
    let figure[k] = 1e6*inet
  end
  if abs(kind - 3) < 0.5
    let figure[k] = 1e9*inet
  end
  if abs(kind - 4) < 0.5
    let figure[k] = step_min
  end
  let tus  = k + 1
  let fk   = figure[k]
  let head5 = vaux - vg5
  let head6 = vaux - vg6
  echo "window $&tus $&fk $&head5 $&head6"
  let k = k + 1
end

* last window outside the tolerance of the final figure
let final = figure[count - 1]
let tolerance = 0.1
if abs(kind - 2) < 0.5
  let tolerance = 0.0075*abs(final)
end
if abs(kind - 3) < 0.5
  let tolerance = 4
end
if abs(kind - 4) < 0.5
  let tolerance = 0.002
end
let outside_us = 0
let k = 0
while k < count
  if abs(figure[k] - final) > tolerance
    let outside_us = k + 1
  end
  let k = k + 1
end
echo "final = $&final"
echo "outside_us = $&outside_us"
.endc
