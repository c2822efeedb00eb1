capacitance of each feedback DAC unit while it dumps, with its own mismatch draw

* supplies
vvdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* dump gates on, precharge off
vdump dump 0 {vdd}
vdumpb dumpb 0 0
voff off 0 0
von on 0 {vdd}

* each unit's plates reached through their own meters
xunit1 outp1 outn1 off on off on dump dumpb vdd 0 dac_unit
vp1 outp1 mid dc 0 ac 1
vn1 outn1 mid dc 0 ac 1
xunit2 outp2 outn2 off on off on dump dumpb vdd 0 dac_unit
vp2 outp2 mid dc 0 ac 1
vn2 outn2 mid dc 0 ac 1
xunit3 outp3 outn3 off on off on dump dumpb vdd 0 dac_unit
vp3 outp3 mid dc 0 ac 1
vn3 outn3 mid dc 0 ac 1
xunit4 outp4 outn4 off on off on dump dumpb vdd 0 dac_unit
vp4 outp4 mid dc 0 ac 1
vn4 outn4 mid dc 0 ac 1
xunit5 outp5 outn5 off on off on dump dumpb vdd 0 dac_unit
vp5 outp5 mid dc 0 ac 1
vn5 outn5 mid dc 0 ac 1
xunit6 outp6 outn6 off on off on dump dumpb vdd 0 dac_unit
vp6 outp6 mid dc 0 ac 1
vn6 outn6 mid dc 0 ac 1
xunit7 outp7 outn7 off on off on dump dumpb vdd 0 dac_unit
vp7 outp7 mid dc 0 ac 1
vn7 outn7 mid dc 0 ac 1
xunit8 outp8 outn8 off on off on dump dumpb vdd 0 dac_unit
vp8 outp8 mid dc 0 ac 1
vn8 outn8 mid dc 0 ac 1
xunit9 outp9 outn9 off on off on dump dumpb vdd 0 dac_unit
vp9 outp9 mid dc 0 ac 1
vn9 outn9 mid dc 0 ac 1
xunit10 outp10 outn10 off on off on dump dumpb vdd 0 dac_unit
vp10 outp10 mid dc 0 ac 1
vn10 outn10 mid dc 0 ac 1
xunit11 outp11 outn11 off on off on dump dumpb vdd 0 dac_unit
vp11 outp11 mid dc 0 ac 1
vn11 outn11 mid dc 0 ac 1
xunit12 outp12 outn12 off on off on dump dumpb vdd 0 dac_unit
vp12 outp12 mid dc 0 ac 1
vn12 outn12 mid dc 0 ac 1
xunit13 outp13 outn13 off on off on dump dumpb vdd 0 dac_unit
vp13 outp13 mid dc 0 ac 1
vn13 outn13 mid dc 0 ac 1
xunit14 outp14 outn14 off on off on dump dumpb vdd 0 dac_unit
vp14 outp14 mid dc 0 ac 1
vn14 outn14 mid dc 0 ac 1
xunit15 outp15 outn15 off on off on dump dumpb vdd 0 dac_unit
vp15 outp15 mid dc 0 ac 1
vn15 outn15 mid dc 0 ac 1

.include netlist/dac_unit.spice

.control
set num_threads=1
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let unit1_ff = -imag(i(vp1) + i(vn1)) / w * 1e15
let unit2_ff = -imag(i(vp2) + i(vn2)) / w * 1e15
let unit3_ff = -imag(i(vp3) + i(vn3)) / w * 1e15
let unit4_ff = -imag(i(vp4) + i(vn4)) / w * 1e15
let unit5_ff = -imag(i(vp5) + i(vn5)) / w * 1e15
let unit6_ff = -imag(i(vp6) + i(vn6)) / w * 1e15
let unit7_ff = -imag(i(vp7) + i(vn7)) / w * 1e15
let unit8_ff = -imag(i(vp8) + i(vn8)) / w * 1e15
let unit9_ff = -imag(i(vp9) + i(vn9)) / w * 1e15
let unit10_ff = -imag(i(vp10) + i(vn10)) / w * 1e15
let unit11_ff = -imag(i(vp11) + i(vn11)) / w * 1e15
let unit12_ff = -imag(i(vp12) + i(vn12)) / w * 1e15
let unit13_ff = -imag(i(vp13) + i(vn13)) / w * 1e15
let unit14_ff = -imag(i(vp14) + i(vn14)) / w * 1e15
let unit15_ff = -imag(i(vp15) + i(vn15)) / w * 1e15
print unit1_ff unit2_ff unit3_ff unit4_ff unit5_ff unit6_ff unit7_ff unit8_ff unit9_ff unit10_ff unit11_ff unit12_ff unit13_ff unit14_ff unit15_ff
.endc
.end
