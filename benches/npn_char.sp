* npn13G2 noise parameters at 5.5 GHz
.include circuits/lna_input.spice

* one Nx=10 device in common emitter
* Bias, chokes, coupling caps and load are ideal and noiseless (noisy=0), so only the device
* and the 290 K source resistor add noise. The emitter current is forced and Vcb is 0.35 V.
vbasesingle basebiassingle 0 0.85
lbasesingle basebiassingle basesingle 1k
iemitsingle emitsingle 0 dc 1.5m
cemitsingle emitsingle 0 1
vcollsingle collbiassingle 0 1.2
lcollsingle collbiassingle collsingle 1k
coutsingle collsingle outsingle 1
rloadsingle outsingle 0 50 noisy=0
vsrcsingle srcsingle 0 dc 0 ac 1
rsrcsingle srcsingle srcrsingle 100 temp=16.85
lsrcsingle srcrsingle srclsingle 1f
cblksingle srclsingle basesingle 1
xsingle collsingle basesingle emitsingle 0 npn13G2 Nx=10

* input device array, biased the same way
vbasearray basebiasarray 0 0.85
lbasearray basebiasarray basearray 1k
iemitarray emitarray 0 dc 4.5m
cemitarray emitarray 0 1
vcollarray collbiasarray 0 1.2
lcollarray collbiasarray collarray 1k
coutarray collarray outarray 1
rloadarray outarray 0 50 noisy=0
vsrcarray srcarray 0 dc 0 ac 1
rsrcarray srcarray srcrarray 50 temp=16.85
lsrcarray srcrarray srclarray 1f
cblkarray srclarray basearray 1
xarray collarray basearray emitarray 0 lna_input

.control
setplot const
let frequency = 5.5e9
let omega = 2*pi*frequency
let kt0 = 1.380649e-23*290

* four source impedances for each device, three resistive and one inductive
let rsingle = vector(4)
let lsingle = vector(4)
let rsingle[0] = 150
let rsingle[1] = 400
let rsingle[2] = 1000
let rsingle[3] = 400
let lsingle[0] = 1e-15
let lsingle[1] = 1e-15
let lsingle[2] = 1e-15
let lsingle[3] = 400/omega
let rarray = rsingle/3
let larray = lsingle/3

* sweep 25 log-spaced densities from 0.02 to 0.6 mA per emitter on the single device,
* then run the array once at 0.15 mA per emitter
let points = 25
let jc = vector(points+1)
let fmin = vector(points+1)
let ropt = vector(points+1)
let xopt = vector(points+1)
let rn = vector(points+1)
let factor = vector(4)
let resistances = vector(4)
let inductances = vector(4)

echo "common emitter at 5.5 GHz, columns: device, Jc (mA per emitter), NFmin (dB), Ropt, Xopt, Rn (ohm)"
let index = 0
while index < points+1
  if index < points
    set device = single
    let emitters = 10
    let jtarget = 0.02e-3*30^(index/(points-1))
    let resistances = rsingle
    let inductances = lsingle
  else
    set device = array
    let emitters = 30
    let jtarget = 0.15e-3
    let resistances = rarray
    let inductances = larray
  end

  * set the emitter current and read back the collector current
  let emitter = jtarget*emitters
  alter @iemit$device[dc] = $&emitter
  op
  let jc[index] = -i(vcoll$device)/emitters
  destroy

  * run the four source impedances
  let run = 0
  while run < 4
    let resistance = resistances[run]
    let inductance = inductances[run]
    alter rsrc$device = $&resistance
    alter lsrc$device = $&inductance
    noise v(out$device) vsrc$device lin 1 5.5g 5.5g
    let factor[run] = inoise_spectrum^2/(4*kt0*resistance)
    destroy
    let run = run+1
  end

  * fit F*Rs = a*Rs + b*|Zs|^2 + c*Xs + d, where Rn = d, Xopt = -c/(2b), |Zopt|^2 = d/b
  * and Fmin = a + 2b*Ropt. The first three runs share one reactance x0, so a quadratic
  * in Rs gives a, b and d + b*x0^2 + c*x0, and the fourth run gives c.
  let x0 = omega*inductances[0]
  let x3 = omega*inductances[3]
  let y = factor*resistances
  let slope01 = (y[1]-y[0])/(resistances[1]-resistances[0])
  let slope12 = (y[2]-y[1])/(resistances[2]-resistances[1])
  let b = (slope12-slope01)/(resistances[2]-resistances[0])
  let a = slope01-b*(resistances[0]+resistances[1])
  let dshift = y[0]-a*resistances[0]-b*resistances[0]^2
  let c = (y[3]-a*resistances[3]-b*resistances[3]^2-dshift-b*(x3^2-x0^2))/(x3-x0)
  let d = dshift-b*x0^2-c*x0
  let xopt[index] = -c/(2*b)
  let rsquare = d/b-xopt[index]^2
  if rsquare <= 0
    echo "no real Ropt at point $&index"
    quit 1
  end
  let ropt[index] = sqrt(rsquare)
  let fmin[index] = a+2*b*ropt[index]
  let rn[index] = d

  * report the point
  let jcprint = jc[index]*1e3
  let nfprint = 10*log10(fmin[index])
  let rprint = ropt[index]
  let xprint = xopt[index]
  let rnprint = rn[index]
  echo "$device  $&jcprint  $&nfprint  $&rprint  $&xprint  $&rnprint"
  let index = index+1
end

* find the lowest NFmin of the sweep
let best = 0
let index = 1
while index < points
  if fmin[index] < fmin[best]
    let best = index
  end
  let index = index+1
end
if best = 0
  echo "NFmin still falls at the lowest density"
  quit 1
end
if best = points-1
  echo "NFmin still falls at the highest density"
  quit 1
end

* refine with a parabola in ln(Jc) through the lowest point and its neighbours
let u0 = ln(jc[best-1])
let u1 = ln(jc[best])
let u2 = ln(jc[best+1])
let n0 = 10*log10(fmin[best-1])
let n1 = 10*log10(fmin[best])
let n2 = 10*log10(fmin[best+1])
let slope01 = (n1-n0)/(u1-u0)
let slope12 = (n2-n1)/(u2-u1)
let curvature = (slope12-slope01)/(u2-u0)
let uopt = (u0+u1)/2-slope01/(2*curvature)
let nfmin_db = n0+slope01*(uopt-u0)+curvature*(uopt-u0)*(uopt-u1)
let jc_opt_ma = exp(uopt)*1e3

* interpolate Ropt at the same point through the same three densities
let weight0 = (uopt-u1)*(uopt-u2)/((u0-u1)*(u0-u2))
let weight1 = (uopt-u0)*(uopt-u2)/((u1-u0)*(u1-u2))
let weight2 = (uopt-u0)*(uopt-u1)/((u2-u0)*(u2-u1))
let rs_opt_ohm = weight0*ropt[best-1]+weight1*ropt[best]+weight2*ropt[best+1]

* take the array at the design point
let nfmin_bias_db = 10*log10(fmin[points])
let rs_opt_bias_ohm = ropt[points]

echo "jc_opt_ma = $&jc_opt_ma"
echo "nfmin_db = $&nfmin_db"
echo "rs_opt_ohm = $&rs_opt_ohm"
echo "nfmin_bias_db = $&nfmin_bias_db"
echo "rs_opt_bias_ohm = $&rs_opt_bias_ohm"
.endc

.end
