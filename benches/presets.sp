* placeholder for a mechanics test
.param pband = 8
.param pfine = 100
.param tstop = 300n
