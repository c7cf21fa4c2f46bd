noise of the amplifier after release, in either range
.include ../ip/harcap.spice

.include references.inc
.include ac_fixture.inc
.include released_blocks.inc

XAMP vdd 0 inp inn sump sumn sump sumn outp outn vx vx vb vbn vbp vcp vcn
+ bankp bankn botp botn bot2p bot2n harcap_amp

* capacitances that hold the reset's kT/C charge, nominal
* The summing node keeps C_F (with C_B in range 1) to the held output, C_T and C_T2, the input
* pair and wiring, and C_I in series with the released pin (3 pF sensor and 1 pF to VSS).
* The pin keeps the sensor, its 1 pF and C_I to the held summing node.
.csparam cf={0.6p*(1 + range)}
.csparam csum={0.6p*(1 + range) + 0.3p + 0.3p + 0.3p + 0.2p + 3p*4p/7p}
.csparam cpin={3p + 1p + 3p}
.csparam gain={3p/(0.6p*(1 + range))}
Bkt kt 0 V = 1.380649e-23*(temper + 273.15)

.options itl1=2000
.control
set num_threads=1
op
let ktc_sum = sqrt(2*v(kt)/csum)*csum/cf
let ktc_pin = sqrt(2*v(kt)/cpin)*gain
set plot_op = $curplot

* output noise, differential
* The noise analysis gets no gmin stepping of its own, hence the larger iteration limit.
alter @VEXC[acmag] = 1
noise v(outp,outn) VEXC dec 20 100 1g
setplot noise1
let density = onoise_spectrum
let freq = real(frequency)

* read the density at 1 kHz and 100 kHz, which lie on the grid
let onoise_1k = 0
let onoise_100k = 0
let k = 0
while k < length(freq)
  if abs(freq[k]/1e3 - 1) < 1e-6
    let onoise_1k = density[k]
  end
  if abs(freq[k]/1e5 - 1) < 1e-6
    let onoise_100k = density[k]
  end
  let k = k + 1
end

* integrate from 1 kHz, above the window rate, to 100 MHz
let k = 1
let power = 0
while k < length(freq)
  if freq[k] > 1e3
    if freq[k] <= 1e8
      let power = power + 0.5*(density[k]^2 + density[k-1]^2)*(freq[k] - freq[k-1])
    end
  end
  let k = k + 1
end
let ota_uv = 1e6*sqrt(power)
let ktc_sum = {$plot_op}.ktc_sum
let ktc_pin = {$plot_op}.ktc_pin
let reset_uv = 1e6*sqrt(ktc_sum^2 + ktc_pin^2)
let total_uv = 1e6*sqrt(power + ktc_sum^2 + ktc_pin^2)
let input_uv = total_uv/gain
let density_1k = 1e9*onoise_1k
let density_100k = 1e9*onoise_100k
echo "out_density_1k_nv = $&density_1k"
echo "out_density_100k_nv = $&density_100k"
echo "out_ota_uv = $&ota_uv"
echo "out_reset_uv = $&reset_uv"
echo "out_total_uv = $&total_uv"
echo "in_total_uv = $&input_uv"
.endc
.end
