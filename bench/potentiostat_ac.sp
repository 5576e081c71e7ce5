potentiostat loop and noise bench
* ---------------------------------------------------------------------------
* potentiostat_ac.sp  potentiostat loop gain and isns noise
* ---------------------------------------------------------------------------

.option gmin=1e-15

* supply and bias
vdd     vdd     0       {vdd}
ibias   ibias   0       1u
ribias  ibias   0       100meg

* Vpol source, AC drive at the source
vvpol   vpol_s  0       dc 0.6 ac 1
rvpol   vpol_s  vpol    1k

* sensor model
isen    we      0       5n
ccel    we      0       100n
rcel    we      0       100g

* isns and iref held at vcm, standing for the summing and dump nodes
evcm    vcm_b   0       vdd     0       0.47
visns   vcm_b   isns    0
viref   vcm_b   iref    0
hisns   noise_i 0       visns   1

* loads of the other bias outputs
xlint   ib_int  ib_int  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp   ib_cmp  ib_cmp  0  0  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xref    ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd 0 reference
xpot    vpol we isns ib_pot vdd 0 potentiostat

* poly resistor noise check
irtest  0       rtest   dc 1n ac 1
xrtest  rtest   0       0  sky130_fd_pr__res_high_po w=0.35 l=50

.control
set worst = 1000

* ---------------------------------------------------------------------------
* loop gain over Ccell and sensor current
* ---------------------------------------------------------------------------
* The we pin carries both the OTA_P input and the pass source, so the loop
* cannot be cut at the pins. Loop gain comes from the closed-loop response
* H = we/vpol at the pins as T = H/(1 - H), which holds because vpol and we
* reach the same differential pair.
foreach cap 5p 1n 1u
  foreach cur 0 5n
    alter ccel c = $cap
    alter isen dc = $cur
    op
    if abs(v(we) - 0.6) > 0.3
      quit 1
    end
    ac dec 20 1e-5 1e8
    let h = v(we)/v(vpol)
    let t = h/(1 - h)
    let tmag = abs(t)
    let tph = 180/pi*cph(t)
    if tmag[0] < 1
      quit 1
    end
    let k = 0
    let last = length(tmag) - 1
    while tmag[k] >= 1
      let k = k + 1
      if k >= last
        quit 1
      end
    end
    let phc = tph[k]
    let pm = 180 + phc
    if pm > 180
      let pm = pm - 360
    end
    if pm < $worst
      set worst = "$&pm"
    end
    destroy all
  end
end
echo "phase_margin_deg = $worst"

* ---------------------------------------------------------------------------
* isns current noise, Ccell 100 nF, 2.5 nA
* ---------------------------------------------------------------------------
alter ccel c = 100n
alter isen dc = 2.5n
op
if abs(v(we) - 0.6) > 0.3
  quit 1
end
noise v(noise_i) vvpol dec 20 1 1e4
setplot previous
let density = onoise_spectrum
let n10 = density[20]*1e15
let n2k6 = density[68]*1e15
echo "isns_noise_10_fa = $&n10"
echo "isns_noise_2k6_fa = $&n2k6"
destroy all

noise v(noise_i) vvpol dec 20 1 1e3
let rms = onoise_total*1e15
echo "isns_noise_1_1k_fa = $&rms"
destroy all

* ---------------------------------------------------------------------------
* isns noise in the count at 2.5 nA, 1 Hz to 10 kHz
* ---------------------------------------------------------------------------
* The bridge takes isns into the integrator in 64 up windows of 256 us, one
* every 388 us at 2.5 nA, so the count sees the spectrum through that window
* train. Linear grids resolve the 40 Hz wide lobes at DC and at each multiple
* of the fold rate. One LSB is Iref x Tclk, 5 nA x 1 us.
let window = 256u
let period = 388u
noise v(noise_i) vvpol lin 201 1 201
setplot previous
let x = pi*frequency*window
let y = pi*frequency*period
let weight = (window*sin(x)/x*sin(64*y)/sin(y))^2
let low = mean(onoise_spectrum^2*weight)*200
set low = "$&low"
destroy all
noise v(noise_i) vvpol lin 1961 201 10k
setplot previous
let x = pi*frequency*window
let y = pi*frequency*period
let weight = (window*sin(x)/x*sin(64*y)/sin(y))^2
let high = mean(onoise_spectrum^2*weight)*(10k - 201)
let code = sqrt($low + high)/(5n*1u)
echo "isns_code_noise_lsb = $&code"
destroy all

* poly resistor must make thermal noise in .noise
op
let rpoly = v(rtest)/1n
set rpoly = "$&rpoly"
noise v(rtest) irtest dec 1 1e3 1e4
setplot previous
let ratio = onoise_spectrum[0]^2/(4*1.380649e-23*300*$rpoly)
echo "poly_noise_ratio = $&ratio"
.endc

.end
