# Steering switch size in cp_prop

The first cp_prop used 4-fin steering switches. An operating-point run at tt with out held at 0.35 V showed the source node psrc at 0.52 V, because a 4-fin PMOS needs about 0.5 V of gate drive to pass 55 µA and so sat in saturation. That left the current source 0.18 V, and at an output of 0.55 V it would have needed more than the supply. The NMOS side was the mirror image, with nsnk at 0.23 V.

The switches are now 16 fins, which pass Ip with about 0.41 V of gate drive, so psrc and nsnk follow out closely at the ends of the compliance range. The gate load is still small (about 1 fF for 16 fins). Each current source was also moved to a lower current density for headroom (1.5 µA a fin for the PMOS source of cp_prop, 0.5 µA a fin in cp_int). When Ip was halved to 33 µA, Nsrc went from 48 to 24 fins at about the same density and the switches kept their 16 fins, which now pass Ip with more drive to spare.
