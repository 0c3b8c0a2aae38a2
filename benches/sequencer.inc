* areto sequencer in d_cosim, loaded through a link in the run folder
* ngspice lowercases the path in sim_args, so the compiled sequencer is loaded through a link in
* the run folder. A failed load leaves d_cosim without ports and can hang the run at time zero,
* so the run is stopped when the link does not resolve.
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=1p
.control
shell ln -sf "${ROOT}/build/rtl/sequencer.vvp" sequencer.vvp
shell test -r sequencer.vvp || (echo "sequencer.vvp does not resolve, run stopped"; kill ${PPID})
.endc
