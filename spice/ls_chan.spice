.subckt ls_chan IN EN REL OUT VDDL VSSL VDDH VSSH
xin IN EN A AB VDDL VSSL VSSH ls_in
xcore A AB Y VDDL VDDH VSSH ls_core
xdrv Y REL OUT VDDH VSSH ls_drv
.ends
