* yarnel reset codes

* The reset codes are what the pins must hold before any trim. f0_reset is the
* f0 code nearest 2.00 MHz and q_reset the Q code nearest Q = 8, both read from
* the steps bench on the macro with its core extracted, at tt. The trim code and
* every bench read them here.
.param f0_reset = 28
.param q_reset = 19
