Traga load network with the array's output admittance

* Run by model/fit.tcl in the run folder. model_output.sp holds one load network
* per range and code, each with the array's output admittance across its input and
* driven by a differential current of 1 A (0.5 A out of outp into outn), so its
* load voltage is Z_21.
.include load_network.sp
.include model_output.sp

* supply, an AC ground here
vsupply vdd 0 dc 0

.control
shell rm -f model_load.txt
ac lin 13 1.7e9 2.3e9
let points = length(frequency)
foreach range 1 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let z = v(loadp_{$range}_$code) - v(loadn_{$range}_$code)
    let index = 0
    while index < points
      let f = real(frequency[index])
      let z_re = real(z[index])
      let z_im = imag(z[index])
      echo "load $range $code $&f $&z_re $&z_im" >> model_load.txt
      let index = index + 1
    end
  end
end
.endc

.end
