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

* .noise finds its own operating point, which can differ from the pulse run's if the search
* falls back to a transient. An operating point off the working one gives no error of its
* own, so the same search is run here first and its main levels are checked.
op
let input_offset = abs(v(pad) - v(xchannel.vinr))
let feedback_drop = v(pad) - v(xchannel.out)
let baseline_offset = abs(v(xchannel.sh) - v(vbl))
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
