* wakeup: cycles from the supply ramp to the first right code, one DC input at the centre of code 40
.include converter_core.inc

* code centre of code 40, held from the start
vinp inp_drive 0 dc {0.9+0.2125/2}
vinn inn_drive 0 dc {0.9-0.2125/2}

* The transient starts with every node at 0 V (uic), so the supply rises through the 1 ohm and 4 nF of
* the core deck, about 20 ns to 99%. Sample k is taken at the PH1 fall at k*100 + 50 ns and its code is
* in D at the PH1 rise three cycles later. wake_cycles counts the samples before the first right code
* that stays right to the end.
.control
set num_threads=1

* wake-up count
tran 0.1n 1520n 0 0.2n uic
let samples = 12
let right = vector(samples)*0
let ok = 1
let k = 0
while k < samples
  let t = (k + 3) * 100n + 8n
  let code = 0
  let weight = 1
  let bit = 0
  while bit < 6
    let level = -1
    meas tran level find v(d$&bit) at=$&t
    if level < -0.5
      let ok = 0
    end
    if level > 0.9
      let code = code + weight
    end
    let weight = weight * 2
    let bit = bit + 1
  end
  echo sample_$&k code $&code
  if code = 40
    let right[k] = 1
  end
  let k = k + 1
end
let wake = samples
let k = samples - 1
while k >= 0
  if right[k] = 0
    break
  end
  let wake = k
  let k = k - 1
end
if (ok > 0) and (wake < samples - 2)
  echo wake_cycles = $&wake
end
* end of wake-up count
.endc
.end
