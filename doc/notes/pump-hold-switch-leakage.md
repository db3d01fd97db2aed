# Hold switch on coarse

The first hold switch on coarse was a transmission gate of two 8-fin devices. With hold low and coarse held at 0.55 V at slow it leaked 1.2 nA towards vmid, because the PMOS gate sits only 0.115 V above its source there. The switch is now a single NMOS of 32 fins at 42 nm, with 1.1 kΩ at mid-rail at slow. Its worst leakage is 0.3 nA, at coarse = 0.15 V and slow, which moves the loop's static phase by about 0.4 ps. vmid is always at mid-rail, so the NMOS alone passes it. The fine node keeps a small transmission gate, because Rp already returns it to vmid.
