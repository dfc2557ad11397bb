# DOBEX cells on top of the kit's xschem set-up
set env(XSCHEM_USER_LIBRARY_PATH) [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
