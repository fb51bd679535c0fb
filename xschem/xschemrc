# tsense: the kit's xschem set-up, then the project's own symbols
set env(PDK) ihp-sg13g2
set project_xschem [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$project_xschem
set netlist_dir $project_xschem/../build/xschem
