* ---------------------------------------------------------------------------
* model_spectra.cir  isns and reference current noise, loop crossover
* ---------------------------------------------------------------------------

* Deck body of the model parameters, after the header and the netlist.
* KLU gives wrong .noise results, so the sparse solver is forced.
.options sparse gmin=1e-15

vsupply  vdd     0       dc {vdd} ac 0
ibiassrc ibias   0       1u

* Vpol source
vpolsrc  vpol_s  0       dc 0.6 ac 0
rpol     vpol_s  vpol    1k

* sensor model at 2.5 nA
isensor  we      0       dc 2.5n ac 1
ccell    we      0       100n
rcell    we      0       100g

* isns and iref held at the divider's vcm, with current probes
evcm     vcm_b   0       vcm     0       1
vampass  vcm_b   isns    0
vamref   vcm_b   iref    0
hpass    pass_i  0       vampass 1
href     ref_i   0       vamref  1

* loads of the other bias outputs
xlint    ib_int  ib_int  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp    ib_cmp  ib_cmp  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xref     ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference
xpot     vpol we isns ib_pot vdd 0 potentiostat

.control
op
let ipass = i(vampass)
let we_error = abs(v(we) - 0.6)
if we_error > 0.3 or ipass < 1n
  echo "model spectra error: operating point failed"
  quit 1
end
echo "isns_noise_current = $&ipass"

* -------------------------------------------------------------------------
* Sensor current to isns
* -------------------------------------------------------------------------
* The sensor current reaches isns through the loop's low-pass, whose -3 dB
* frequency is the loop crossover for a one-pole loop.
ac dec 20 1e-4 1e4
let gain = abs(i(vampass))
let k = 0
let last = length(gain) - 1
if gain[0] < 0.95 or gain[0] > 1.05
  echo "model spectra error: isns does not carry the sensor current at DC"
  quit 1
end
while gain[k] >= gain[0]/sqrt(2)
  let k = k + 1
  if k >= last
    echo "model spectra error: no loop crossover below 10 kHz"
    quit 1
  end
end
let f1 = frequency[k - 1]
let f2 = frequency[k]
let g1 = gain[k - 1]
let g2 = gain[k]
let target = gain[0]/sqrt(2)
let crossover = real(exp(ln(f1) + (ln(f2) - ln(f1))*(g1 - target)/(g1 - g2)))
echo "loop_crossover = $&crossover"
destroy all

* -------------------------------------------------------------------------
* Current noise spectra, 0.1 Hz to 1 MHz
* -------------------------------------------------------------------------
noise v(pass_i) vpolsrc dec 20 0.1 1meg
setplot previous
wrdata isns_noise.txt onoise_spectrum
let points = length(onoise_spectrum)
echo "isns_noise_points = $&points"
destroy all

noise v(ref_i) vpolsrc dec 20 0.1 1meg
setplot previous
wrdata reference_noise.txt onoise_spectrum
let points = length(onoise_spectrum)
echo "reference_noise_points = $&points"
.endc
