* anchor codes of the steps bench, cut down
.control
alter vdmf0 dc = 0
alter vdmf1 dc = 0
alter vdmf2 dc = 1.98
alter vdmf3 dc = 1.98
alter vdmf4 dc = 1.98
alter vdmf5 dc = 0
alter vdmq0 dc = 1.98
alter vdmq1 dc = 1.98
alter vdmq2 dc = 0
alter vdmq3 dc = 0
alter vdmq4 dc = 1.98
wrdata anchor_0.txt gain
.endc
