noise, ENC from .noise at the shaper output over the measured charge gain
.param ileak=1n
.include benches/idle.spice

* noise input at the pad; the charge gain comes from the 2200-electron pulse run of
* the chosen peaking code
ihit 0 pad 0 ac 1

.include benches/peaking_code.spice

.control
set num_threads=1
set sqrnoise

* .noise repeats the operating point that the chosen code's pulse run started from.
* An operating point off the working one gives no error of its own, so its main levels
* are checked there.
let input_offset = abs(v(pad)[0] - v(xchannel.vinr)[0])
let feedback_drop = v(pad)[0] - v(xchannel.out)[0]
let baseline_offset = abs(v(xchannel.sh)[0] - v(vbl)[0])
if input_offset > 0.05
  echo "error: the CSA input is not at its replica level"
  quit 1
end
if feedback_drop < 0.05
  echo "error: no drop on the feedback device"
  quit 1
end
if feedback_drop > 0.3
  echo "error: the drop on the feedback device is too large"
  quit 1
end
if baseline_offset > 0.05
  echo "error: the shaper output is off its baseline"
  quit 1
end

noise v(xchannel.sh) ihit dec 20 10 100meg
* the integrated noise is the current plot; plots are numbered across analyses
let vn = sqrt(onoise_total)
let enc_e = vn / peaking_code_gain
let noise_mv = 1e3 * vn
let gain_uv = 1e6 * peaking_code_gain
echo "noise_mv = $&noise_mv"
echo "gain_uv_per_e = $&gain_uv"
echo "enc_e = $&enc_e"
.endc
.end
