* model load alone {corner}
{models}
* one device of each kind that the cells use, so that their models are read
vsupply supply 0 1.8
vinput input 0 0.9
xn output input 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp output input supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
op
print v(output)
.endc
.end
