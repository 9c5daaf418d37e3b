# inverter devices, VS written for VSS in one bulk
device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VS}
