* demo: the converter at typical, converting seven DC inputs
.include converter_core.inc

* one input a cycle from 210 ns, each held through its sample at the next PH1 fall
* code centres of codes 8, 20, 28, 32, 40, 52 and 62
.param vd2=-0.5875 vd3=-0.2875 vd4=-0.0875 vd5=0.0125 vd6=0.2125 vd7=0.5125 vd8=0.7625
vinp inp_drive 0 pwl(0 0.9 210n 0.9 211n {0.9+vd2/2} 310n {0.9+vd2/2} 311n {0.9+vd3/2} 410n {0.9+vd3/2}
+ 411n {0.9+vd4/2} 510n {0.9+vd4/2} 511n {0.9+vd5/2} 610n {0.9+vd5/2} 611n {0.9+vd6/2} 710n {0.9+vd6/2}
+ 711n {0.9+vd7/2} 810n {0.9+vd7/2} 811n {0.9+vd8/2})
vinn inn_drive 0 pwl(0 0.9 210n 0.9 211n {0.9-vd2/2} 310n {0.9-vd2/2} 311n {0.9-vd3/2} 410n {0.9-vd3/2}
+ 411n {0.9-vd4/2} 510n {0.9-vd4/2} 511n {0.9-vd5/2} 610n {0.9-vd5/2} 611n {0.9-vd6/2} 710n {0.9-vd6/2}
+ 711n {0.9-vd7/2} 810n {0.9-vd7/2} 811n {0.9-vd8/2})

* sample k is in D from the PH1 rising edge three cycles later
.control
set num_threads=1
tran 0.1n 1120n 0 0.2n
compose ideal values 0 0 8 20 28 32 40 52 62
let k = 2
while k < 9
  let t = (k + 3) * 100n + 8n
  let code = 0
  let weight = 1
  let bit = 0
  while bit < 6
    meas tran level find v(d$&bit) at=$&t
    if level > 0.9
      let code = code + weight
    end
    let weight = weight * 2
    let bit = bit + 1
  end
  let expected = ideal[k]
  echo ideal_$&k = $&expected
  echo code_$&k = $&code
  let k = k + 1
end
.endc
.end
