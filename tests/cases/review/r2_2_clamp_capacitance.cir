Review case R2-2: VDD-to-VSS capacitance of a 10 mm sg13_hv_nmos clamp
.lib cornerMOShv.lib mos_tt
.temp 27

* 1000 fingers of 10 um, source and bulk on VSS
* gate held low, as before the trigger
VLOW vlow 0 dc 0 ac 1
XLOW vlow 0 0 0 sg13_hv_nmos w=10000u l=0.45u ng=1000

* gate following VDD, as when the inverter charges it from the rail
VHIGH vhigh 0 dc 0 ac 1
XHIGH vhigh vhigh 0 0 sg13_hv_nmos w=10000u l=0.45u ng=1000

.control
foreach bias 0 0.5 1 2
  alter VLOW dc = $bias
  ac lin 1 1meg 1meg
  let clow = -imag(i(VLOW))/(2*pi*1e6)*1e12
  echo "gate low, VDD $bias V, pF"
  print clow
end

* above threshold the gate-high device conducts, so stop at 0.5 V
foreach bias 0 0.25 0.5
  alter VHIGH dc = $bias
  ac lin 1 1meg 1meg
  let chigh = -imag(i(VHIGH))/(2*pi*1e6)*1e12
  echo "gate on VDD, VDD $bias V, pF"
  print chigh
end
.endc
.end
