wake from sleep in range 1, then a differential output step, 0.5 V unless set
.include wake.inc
.param range=1
.end
