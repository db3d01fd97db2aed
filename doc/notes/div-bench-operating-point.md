# Operating point of the div bench

After the converters and drivers were given separate supplies, 3 of the first 17 runs of the div bench at tt failed on "singular matrix: check node p180" during dynamic gmin stepping, although the operating point then converged. The converters start at their balanced point, where the self-biased inverters and the cross-coupled pair all sit at the switching threshold and the Jacobian is close to singular.

The bench now gives a `.nodeset` of half the supply on the four converter outputs. Rerun alone, the same 16 decks showed no singular matrix, and the three corners then ran to the end.
