# Yosys: jc_chain linked to the project's cells, read from the project's Liberty
# only.  The chain is structural: nothing is mapped, and anything left that is
# not a jc_ cell stops the run.
yosys -import

set lib $::env(JC_LIB)
set out $::env(JC_NETLIST)

read_liberty -lib $lib
read_verilog -sv flow/jc_chain.v
hierarchy -check -top jc_chain
yosys proc
flatten
opt_clean -purge
splitnets -ports
opt_clean -purge

tee -o [file rootname $out].stat stat -liberty $lib
check -assert -mapped
select -assert-none t:* t:jc_* %d
write_verilog -noattr -noexpr -nohex -nodec $out
