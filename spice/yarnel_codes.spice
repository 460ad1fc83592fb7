* yarnel reset codes

* The reset codes are what the pins must hold before any trim. f0_reset is the
* f0 code nearest 2.00 MHz at typical, and q_reset the Q code that gives Q = 8
* at typical with the filter's losses. The trim code and every bench read them here.
.param f0_reset = 28
.param q_reset = 21
