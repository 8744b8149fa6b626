PATRO model block run: pass device current over vsg and vsd, and its capacitances
.include patro_header.spice
.include patro_cells.spice

.param vsd=1.8 vsg=0

* vsg and vsd are set as sources from vin, so the sweeps need no supply value
Vs vin 0 {vdd}
Vsg vin g {vsg}
Vsd vin d {vsd}
X1 vin g d patro_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* drain current over vsg at seven vsd
foreach point 0.1 0.3 0.6 1.0 1.4 1.8 2.2
  alterparam vsd=$point
  reset
  dc Vsg 0 2.2 0.01
  let vsgate = v(vin) - v(g)
  let id = -i(Vsd)
  wrdata pass_vsd_{$point}.dat vsgate id
end

* small-signal capacitances at the regulating vsd, gate and drain driven in turn
alterparam vsd=1.8
foreach point 0.6 0.8 1.0 1.2 1.4
  alterparam vsg=$point
  reset
  alter @Vsg[acmag]=1
  alter @Vsd[acmag]=0
  ac lin 3 1meg 2meg
  let cgg = -imag(i(Vsg)) / (2 * pi * real(frequency))
  let cgd = imag(i(Vsd)) / (2 * pi * real(frequency))
  let cgg_mean = mean(cgg)
  let cgd_mean = mean(cgd)
  set gate_total = $&cgg_mean
  set gate_drain = $&cgd_mean
  alter @Vsg[acmag]=0
  alter @Vsd[acmag]=1
  ac lin 3 1meg 2meg
  let cdd = -imag(i(Vsd)) / (2 * pi * real(frequency))
  let vsg_point = $point + 0 * cdd
  let cgg = $gate_total + 0 * cdd
  let cgd = $gate_drain + 0 * cdd
  wrdata pass_cap_{$point}.dat vsg_point cgg cgd cdd
end
.endc
.end
