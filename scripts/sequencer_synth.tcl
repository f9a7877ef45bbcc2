# Sequencer synthesis to kit cells
yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

# read the cells and the RTL
read_liberty -lib $liberty
read_slang --top sequencer rtl/sequencer.sv
setattr -unset init
hierarchy -check -top sequencer

# map to kit cells
synth -top sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -liberty $liberty {*}$dont_use
splitnets -ports
opt_clean -purge

# tie constants and buffer pass-through ports
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
check -assert -mapped
stat -liberty $liberty

write_json $out
