* 32 unit capacitors of the array in parallel, top plates to top and bottom plates to
* bottom: the largest group of cdac_array, and a quarter of the 128 units of a side
* that the cell benches load their block with. Units, not one large cap_cmim, so that
* the load has the array's plate area and edge.

.subckt unit_caps32 top bottom
xu1 top bottom cap_cmim w=2u l=2u
xu2 top bottom cap_cmim w=2u l=2u
xu3 top bottom cap_cmim w=2u l=2u
xu4 top bottom cap_cmim w=2u l=2u
xu5 top bottom cap_cmim w=2u l=2u
xu6 top bottom cap_cmim w=2u l=2u
xu7 top bottom cap_cmim w=2u l=2u
xu8 top bottom cap_cmim w=2u l=2u
xu9 top bottom cap_cmim w=2u l=2u
xu10 top bottom cap_cmim w=2u l=2u
xu11 top bottom cap_cmim w=2u l=2u
xu12 top bottom cap_cmim w=2u l=2u
xu13 top bottom cap_cmim w=2u l=2u
xu14 top bottom cap_cmim w=2u l=2u
xu15 top bottom cap_cmim w=2u l=2u
xu16 top bottom cap_cmim w=2u l=2u
xu17 top bottom cap_cmim w=2u l=2u
xu18 top bottom cap_cmim w=2u l=2u
xu19 top bottom cap_cmim w=2u l=2u
xu20 top bottom cap_cmim w=2u l=2u
xu21 top bottom cap_cmim w=2u l=2u
xu22 top bottom cap_cmim w=2u l=2u
xu23 top bottom cap_cmim w=2u l=2u
xu24 top bottom cap_cmim w=2u l=2u
xu25 top bottom cap_cmim w=2u l=2u
xu26 top bottom cap_cmim w=2u l=2u
xu27 top bottom cap_cmim w=2u l=2u
xu28 top bottom cap_cmim w=2u l=2u
xu29 top bottom cap_cmim w=2u l=2u
xu30 top bottom cap_cmim w=2u l=2u
xu31 top bottom cap_cmim w=2u l=2u
xu32 top bottom cap_cmim w=2u l=2u
.ends unit_caps32
