* ultrasonic transducer, Butterworth-Van Dyke

* The motional branch resonates at 2.00 MHz: Lm = 1/((2 pi 2 MHz)^2 Cm).
* Rm = 200 ohm gives a mechanical Q of 2, a damped, backed flow-meter transducer,
* so the transducer alone barely shapes the band that the filter must select.
* C0 of 1 nF is the clamped capacitance and the source impedance at the pins.
* The far end of the motional branch is DRIVE: the bench puts the received
* acoustic signal as a voltage source from DRIVE to N. Cable and pad
* capacitance to ground is 20 pF per pin.
.subckt yarnel_transducer P N DRIVE
C0 P N 1n
Rm P m1 200
Lm m1 m2 31.66u
Cm m2 DRIVE 200p
Ccable_p P 0 20p
Ccable_n N 0 20p
.ends yarnel_transducer
