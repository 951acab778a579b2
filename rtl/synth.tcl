yosys -import
set lib $::env(LIB)
set out $::env(OUT)

read_liberty -lib $lib
read_slang rtl/sorvane_ctrl.sv
synth -top sorvane_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
stat -liberty $lib
write_json $out/sorvane_ctrl.json
write_verilog -noattr $out/sorvane_ctrl.v
