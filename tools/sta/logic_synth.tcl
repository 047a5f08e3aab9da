yosys -import

set out $::env(STA_DIR)
# sorted, since this yosys merges the libraries for abc by their order and, with INVBUF ahead of
# SIMPLE, finds no inverter and silently drops the falling-edge registers' clock inverters
set libs [lsort [glob $out/lib/*.lib]]
set seq [glob $out/lib/*SEQ*.lib]
set lib_args {}
foreach lib $libs { lappend lib_args -liberty $lib }
set dont_use {}
foreach cell {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} { lappend dont_use -dont_use $cell }

foreach lib $libs { read_liberty -lib $lib }
read_slang {*}$::env(LOGIC_RTL)
hierarchy -check -top azorq_logic
synth -flatten -top azorq_logic
opt -purge
yosys rename -wire -suffix _reg {t:$_*DFF*}

dfflibmap -liberty $seq {*}$dont_use
opt
setundef -zero

# this yosys-abc stops on a segmentation fault in every command that reads the libraries' timing
# tables (&nf, stime, buffer, upsize), so the gates are mapped by map with the reference period as
# its delay target and are not resized here.
abc {*}$lib_args {*}$dont_use -script "+strash;dc2;strash;dch,-f;map,-D,4000;topo"

splitnets
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
tee -o $out/synth_stat.txt stat {*}$lib_args
write_verilog -noattr -noexpr $out/azorq_logic.v
