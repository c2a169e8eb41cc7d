* peaking code nearest 1.0 us, from short pulse runs ahead of the deck's own control block
* The walk starts at code 2 and steps toward 1.0 us while that brings the peaking time closer.
* The peaking time grows with the code, so this ends on the same code as a run at every code,
* and it saves one or two operating points of the channel (about 12 s of CPU each).
* The deck names its supply source vdd and drives tp1 and tp0 from vtp1 and vtp0. They are
* left at the chosen code, whose run stays the current plot, and peaking_code_gain holds that
* run's shaper gain in volts per electron.

* 2200 electrons in 10 ns, centred 0.5055 us into each short run
ipick 0 pad pulse 0 35.25n 0.5u 1n 1n 9n 1

.control
set num_threads=1
let supply = @vdd[dc]
let peaking_code = -1
let peaking_code_us = 0
let peaking_code_gain = 0
let best_distance = 1
let direction = 0
let previous_us = 0
let code = 2
let walking = 1
while walking > 0
  let bit1 = floor(code / 2)
  let level1 = supply * bit1
  let level0 = supply * (code - 2 * bit1)
  alter vtp1 dc = $&level1
  alter vtp0 dc = $&level0
  tran 2n 3.5u 0 10n

  * a failed measure keeps the zero set here, which the checks below reject
  let pick_base = 0
  let pick_low = 0
  let pick_tpeak = 0
  meas tran pick_base avg v(xchannel.sh) from=0.2u to=0.5u
  meas tran pick_low min v(xchannel.sh) from=0.5u to=3.5u
  meas tran pick_tpeak min_at v(xchannel.sh) from=0.5u to=3.5u
  if pick_base - pick_low < 0.01
    echo "error: no pulse on the shaper output at peaking code $&code"
    quit 1
  end
  if pick_tpeak < 0.51u
    echo "error: the peak at peaking code $&code lies at the window's start"
    quit 1
  end
  if pick_tpeak > 3.4u
    echo "error: the peak at peaking code $&code lies at the window's end"
    quit 1
  end
  let pick_us = 1e6 * (pick_tpeak - 0.5055u)
  echo "peaking code $&code gives $&pick_us us"

  if direction eq 0
    let direction = 1
    if pick_us > 1
      let direction = -1
    end
  else
    if (pick_us - previous_us) * direction <= 0
      echo "error: the peaking time does not grow with the code"
      quit 1
    end
  end
  let previous_us = pick_us

  let distance = abs(pick_us - 1)
  if distance < best_distance
    let best_distance = distance
    let peaking_code = code
    let peaking_code_us = pick_us
    let peaking_code_gain = (pick_base - pick_low) / 2200
    set peaking_plot = "$curplot"
    let code = code + direction
    if code < 0
      let walking = 0
    end
    if code > 3
      let walking = 0
    end
  else
    let walking = 0
  end
end

if peaking_code < 0
  echo "error: no peaking code lies within 1 us of the target"
  quit 1
end

* chosen code, and no pick pulse in the deck's own analyses
let bit1 = floor(peaking_code / 2)
let level1 = supply * bit1
let level0 = supply * (peaking_code - 2 * bit1)
alter vtp1 dc = $&level1
alter vtp0 dc = $&level0
alter @ipick[pulse] = [ 0 0 0.5u 1n 1n 9n 1 ]
setplot $peaking_plot
echo "peaking_code = $&peaking_code"
echo "peaking_code_us = $&peaking_code_us"
.endc
