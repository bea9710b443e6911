* towdrive
.subckt towdrive IN VS VH DRAIN PGND VSS
XLS IN A AB VS VH VSS level_shifter
XDRV A AB GATE FSEN HOLD VH VSS driver
XMON DRAIN VS VH NB PB HOLD VSS supply_monitor
XBIAS DRAIN FSEN HOLD NB PB VSS bias
XRING DRAIN NB PB FSEN PHI PHIB VSS ring
XPUMP DRAIN PHI PHIB NB PB FSEN VCP GATE VSS pump
XREG DRAIN NB GATE PGND VSS regulator
XSW DRAIN GATE PGND VSS switch
.ends towdrive
