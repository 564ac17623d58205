# ------------------------------------------------------------------------------
# xschemrc  kit set-up and the leaf cells of Spelk
# ------------------------------------------------------------------------------
# The kit's rc file picks its DRC and paths from PDK, whatever the shell had
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
