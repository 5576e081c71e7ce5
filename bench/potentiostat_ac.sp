potentiostat loop and noise bench
* ---------------------------------------------------------------------------
* potentiostat_ac.sp  potentiostat loop gain and isns noise
* ---------------------------------------------------------------------------

.option gmin=1e-15

* supply and bias
vdd     vdd     0       dc {vdd} ac 0
ibias   ibias   0       1u

* Vpol source, AC drive at the source
vvpol   vpol_s  0       dc 0.6 ac 1
rvpol   vpol_s  vpol    1k

* sensor model
isen    we      0       dc 5n ac 0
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
set done = 0

* ---------------------------------------------------------------------------
* loop gain over Ccell and sensor current
* ---------------------------------------------------------------------------
* The we pin carries both the OTA_P input and the pass source, and vpol feeds
* the replica of the pass stack as well as OTA_P, so neither the pins nor the
* closed-loop response give the loop gain. It is taken in two parts from one
* operating point: the pass stage P = we/out with the drive at vpol, and
* OTA_P's gain A = -out/we with a current into WE and vpol quiet, where vr
* carries no signal. T = A P.
foreach cap 5p 1n 1u
  foreach cur 0 5n
    alter ccel c = $cap
    alter isen dc = $cur
    op
    if abs(v(we) - 0.6) > 0.3
      quit 1
    end
    alter vvpol acmag = 1
    alter isen acmag = 0
    ac dec 20 1e-5 1e8
    let stage = v(we)/v(xpot.out)
    set first = $curplot
    alter vvpol acmag = 0
    alter isen acmag = 1
    ac dec 20 1e-5 1e8
    let t = -v(xpot.out)/v(we)*{$first}.stage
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
    wrdata loop_gain_{$cap}_{$cur}.txt tmag tph
    let phc = tph[k]
    let pm = 180 + phc
    if pm > 180
      let pm = pm - 360
    end
    if pm < $worst
      set worst = "$&pm"
    end
    let done = $done + 1
    set done = "$&done"
    destroy all
  end
end
if $done < 6
  quit 1
end
echo "phase_margin_deg = $worst"
alter vvpol acmag = 1
alter isen acmag = 0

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
wrdata isns_noise_2n5.txt density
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
* Above the loop crossover the pass stack's channel noise stands in for the
* sensor's shot noise, which the code-noise budget counts apart. The excess
* takes away, at each frequency, the stack's own channel noise from ngspice's
* per-device contributions, but never more than 2q(Is + Iped). In this kit the
* stack gives about two thirds of 2qI below 40 Hz, so taking 2qI away whole
* would hide part of the excess and could leave nothing to take the root of.
op
let ipass = i(visns)
set ipass = "$&ipass"
if ipass < 1n
  quit 1
end
destroy all
let window = 256u
let period = 388u
let s2q = 2*1.602177e-19*$ipass
set s2q = "$&s2q"
* Channel noise of the pass stack from the per-device contributions. The
* command that runs this deck writes the sum for the devices gated by out,
* because the extracted netlist numbers its devices. A missing device leaves
* pch undefined and the run fails.
noise v(noise_i) vvpol lin 201 1 201 1
setplot noise1
let x = pi*frequency*window
let y = pi*frequency*period
let weight = (window*sin(x)/x*sin(64*y)/sin(y))^2
let span = frequency[length(frequency) - 1] - frequency[0]
let pch = PASS_CHANNEL
let part = onoise_spectrum^2 - (pch + $s2q - abs(pch - $s2q))/2
let t0 = mean(onoise_spectrum^2*weight)*span
let t1 = mean(weight)*span
let t2 = mean(pch*weight)*span
let t3 = mean(part*weight)*span
let t4 = length(frequency)
set t0 = "$&t0"
set t1 = "$&t1"
set t2 = "$&t2"
set t3 = "$&t3"
set t4 = "$&t4"
destroy all

noise v(noise_i) vvpol lin 1961 201 10k 1
setplot noise1
let x = pi*frequency*window
let y = pi*frequency*period
let weight = (window*sin(x)/x*sin(64*y)/sin(y))^2
let span = frequency[length(frequency) - 1] - frequency[0]
let pch = PASS_CHANNEL
let part = onoise_spectrum^2 - (pch + $s2q - abs(pch - $s2q))/2
let t5 = mean(onoise_spectrum^2*weight)*span
let t6 = mean(weight)*span
let t7 = mean(pch*weight)*span
let t8 = mean(part*weight)*span
let t9 = length(frequency)
set t5 = "$&t5"
set t6 = "$&t6"
set t7 = "$&t7"
set t8 = "$&t8"
set t9 = "$&t9"
destroy all

if $t4 < 201 or $t9 < 1961
  quit 1
end

* The weights of white noise must add up to nearly half the total up time
* (Parseval), less what lies outside 1 Hz to 10 kHz.
let wsum = ($t1 + $t6)/(64*window/2)
if wsum < 0.85 or wsum > 1
  quit 1
end
let total = ($t0 + $t5)/(5n*1u)^2
let shot = $s2q*($t1 + $t6)/(5n*1u)^2
let channel = ($t2 + $t7)/(5n*1u)^2
let device = ($t3 + $t8)/(5n*1u)^2
let code = sqrt(total)
let shot_lsb = sqrt(shot)
let channel_lsb = sqrt(channel)
echo "isns_code_noise_lsb = $&code"
echo "isns_shot_lsb = $&shot_lsb"
echo "isns_pass_channel_lsb = $&channel_lsb"
if channel < 0.25*shot or device < 0
  quit 1
end
let excess = sqrt(device)
echo "isns_excess_noise_lsb = $&excess"
if total <= shot
  echo "note: isns_code_noise_lsb lies below the shot noise of the pass current"
end
destroy all

* ---------------------------------------------------------------------------
* isns sensitivity to vdd, Ccell 100 nF, 2.5 nA
* ---------------------------------------------------------------------------
alter vvpol acmag = 0
alter vdd acmag = 1
ac lin 1 10 10
let s10 = abs(i(visns))*1e12/1000
echo "vdd_sens_10_pa_mv = $&s10"
ac lin 1 2600 2600
let s2k6 = abs(i(visns))*1e12/1000
echo "vdd_sens_2k6_pa_mv = $&s2k6"
destroy all

* White vdd noise that adds 1 LSB rms to the count, weighted by the up
* windows as the isns noise above
op
let iref = -i(viref)
set iref = "$&iref"
if $iref < 1n
  quit 1
end
destroy all
let window = 256u
let period = 388u
ac lin 201 1 201
let x = pi*frequency*window
let y = pi*frequency*period
let weight = (window*sin(x)/x*sin(64*y)/sin(y))^2
let span = frequency[length(frequency) - 1] - frequency[0]
let u0 = mean(abs(i(visns))^2*weight)*span
let u1 = length(frequency)
set u0 = "$&u0"
set u1 = "$&u1"
destroy all
ac lin 1961 201 10k
let x = pi*frequency*window
let y = pi*frequency*period
let weight = (window*sin(x)/x*sin(64*y)/sin(y))^2
let span = frequency[length(frequency) - 1] - frequency[0]
let u2 = mean(abs(i(visns))^2*weight)*span
let u3 = length(frequency)
set u2 = "$&u2"
set u3 = "$&u3"
destroy all
if $u1 < 201 or $u3 < 1961
  quit 1
end
let vdd_1lsb = $iref*1u/sqrt($u0 + $u2)*1e6
echo "vdd_noise_1lsb_uv = $&vdd_1lsb"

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
