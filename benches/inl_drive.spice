* INL drive: LO_IN held high and pulsed low once per slot, and 100 ohm to
* VDD on each side in place of the chokes and balun
vlo lo_src 0 pulse({vddl} 0 {inl_lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {inl_slot})
rlo lo_src LO_IN 50

vmeter_p vdd_src load_p 0
rload_p load_p OUTP 100
vmeter_n vdd_src load_n 0
rload_n load_n OUTN 100
