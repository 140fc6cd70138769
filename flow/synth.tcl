# Yosys: jc_johnson on the project's cells, read from the project's Liberty
# only.  No ABC (design review R1): the generic cells left after techmap are
# mapped by flow/techmap.v, and anything else, or a cell the Liberty lacks,
# stops the run.
yosys -import

set lib $::env(JC_LIB)
set out $::env(JC_NETLIST)

read_liberty -lib $lib
read_verilog -sv flow/jc_johnson.v
hierarchy -check -top jc_johnson
yosys proc
flatten
opt_clean -purge

# $dff, $not -> $_DFF_P_, $_NOT_ -> jc_dlat_x1, jc_inv_x2
techmap
techmap -map flow/techmap.v
opt_clean -purge
splitnets -ports
opt_clean -purge

# every cell type instantiated is a cell of $lib
hierarchy -check -top jc_johnson
check -assert -mapped
select -assert-none t:* t:jc_* %d
# no initial value: jc_dlat_x1 has none, and the counter no reset
select -assert-none a:init
tee -o [file rootname $out].stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
