# xschem settings for the project's schematics: the kit's own settings, then this folder
# (cells/) as a symbol library, so a cell's blocks are placed as <cell>/<block>.sym from any
# working directory. Use it as `xschem --rcfile cells/xschemrc cells/<cell>/<cell>.sch`
# (the project's netlisting and pictures do).
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
