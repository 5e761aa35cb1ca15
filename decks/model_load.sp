* model load alone {process}
.lib "{models}" {process}
vsupply supply 0 1.8
rload supply 0 1k

.control
set num_threads=1
op
.endc
.end
