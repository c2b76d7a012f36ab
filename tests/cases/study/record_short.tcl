study tt vcomp
