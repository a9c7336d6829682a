reif_lpf ac: filter admittance at two frequencies and three temperatures
* ----------------------------------------------------------------------------
* reif_lpf_ac.spice   filter admittance for R, C1 and C2
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap rshunt=1e12

* filter node biased at mid-rail, as the model bench's static run holds it
vf filt 0 {vdd/2} ac 1
xlpf filt 0 reif_lpf

* The frequencies and temperatures are those of the model bench's filter rows
* (bench/tables.py at tt), so bench/filter_check.py can set the rows side by side.
.control
foreach celsius -40 27 125
  option temp=$celsius
  foreach freq 20e3 5e6
    ac lin 1 $freq $freq
    let g = -real(i(vf))
    let b = -imag(i(vf))
    echo "ROW filter $celsius $freq $&g $&b"
    destroy all
  end
end
.endc
.end
