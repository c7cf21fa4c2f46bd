wake from sleep, then a differential output step, 0.5 V unless set
.include wake.inc
.end
