yarnel_qdac cell testbench

.options num_threads=1

* supply, common mode and the reference current I_h
vdd vdd 0 {vdd}
vcm vcm 0 0.95
iqc iqc 0 dc 1.6u
iqo iqo 0 dc 1.6u

* code pins as CMOS levels from the supply
vc4 c4 0 dc 1
vc3 c3 0 dc 0
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc 0
bq4 q4 0 v = v(vdd) * v(c4)
bq3 q3 0 v = v(vdd) * v(c3)
bq2 q2 0 v = v(vdd) * v(c2)
bq1 q1 0 v = v(vdd) * v(c1)
bq0 q0 0 v = v(vdd) * v(c0)

* servo closed, as in the macro
xclosed q4 q3 q2 q1 q0 iqc vcm vg5q vg5q vdd 0 yarnel_qdac

* a second copy with its replica off and its output held at the closed
* copy's VG5Q, so that the ammeter reads I_Q at the operating point
xopen q4 q3 q2 q1 q0 iqo vcm vg5qo 0 vdd 0 yarnel_qdac
ehold hold 0 vg5q 0 1
vam vg5qo hold dc 0

.control
set noaskquit

* reset code
op
let vg5q_reset = v(vg5q)
echo vg5q_reset = $&vg5q_reset

* code 0
alter vc4 dc = 0
op
let iq_code0_ua = i(vam) * 1e6
echo iq_code0_ua = $&iq_code0_ua
set iq_code0 = $&iq_code0_ua

* code 31
alter vc4 dc = 1
alter vc3 dc = 1
alter vc2 dc = 1
alter vc1 dc = 1
alter vc0 dc = 1
op
let iq_code31_ua = i(vam) * 1e6
echo iq_code31_ua = $&iq_code31_ua
set iq_code31 = $&iq_code31_ua

* ratio, with I_Q flowing out of the held pin
if $iq_code0 <= 0 or $iq_code31 <= 0
  echo "Error: I_Q does not flow out of VG5Q"
  quit 1
end
let iq_ratio = $iq_code31 / $iq_code0
echo iq_ratio = $&iq_ratio
.endc
.end
