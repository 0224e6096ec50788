set liberty $::env(LIBERTY)

# Multi-supply and probe cells have no place in a single-supply block
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# READ
yosys read_liberty -lib $liberty
yosys read_slang $::env(RTL) --top rx_ctrl

# MAP
yosys synth -top rx_ctrl -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use

# TIES AND BUFFERS
# Split the vectors first so that an alias of a single bit (run_n and sync[1]) gets no buffer.
yosys splitnets
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

# WRITE
yosys check -assert
yosys tee -o $::env(REPORT) stat -liberty $liberty
yosys write_json $::env(JSON)
