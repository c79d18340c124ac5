dac block: mismatch between the halves at code 63
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vsup=1.8
.include ../../build/netlist/dac.spice

Vdd vdd 0 {vsup}
Ibias vdd bias 0.96u
x63 vdd 0 vdd vdd vdd vdd vdd vdd bias 0 p n en0 en1 en2 en3 en4 en5 qen qen_b 0 dac
Vp p pin 0
Vn n pin 0
Vpin pin 0 0.6

.control
set num_threads=1
setseed 7
save i(vp) i(vn)
let samples = 30
let unbalance = vector(samples)
let total = vector(samples)
let run = 0
dowhile run < samples
  if run > 0
    mc_source
  end
  op
  let unbalance[run] = (i(vp) - i(vn))/(i(vp) + i(vn))*100
  let total[run] = -(i(vp) + i(vn))
  let run = run + 1
end
let mean = mean(unbalance)
let sigma = sqrt(mean((unbalance - mean)^2))
let itot = mean(total)
print unbalance
echo "dac_unbalance_mean_pct = $&mean"
echo "dac_unbalance_sigma_pct = $&sigma"
echo "dac_total_mean_ua = $&itot"
.endc
.end
