two-pole loop gain of known phase margin, in both signs

* poles at 1 kHz and 1 MHz, dc gain 1000
vin in 0 dc 0 ac 1
r1 in p1 1k
c1 p1 0 159.15494309189535n
e1 g1 0 p1 0 1000
r2 g1 p2 1k
c2 p2 0 159.15494309189535p

.control
ac dec 40 10 1g
let loop = v(p2)
let inverted = -v(p2)
wrdata loop_gain.txt loop inverted
.endc
.end
