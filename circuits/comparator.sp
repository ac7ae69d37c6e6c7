* Squaring comparator

.subckt comparator INP INN OUT NREF VDD VSS

* Tail from the shared bias line
xtail tail NREF VSS VSS sg13_lv_nmos w=2u l=2u $ same unit as the NREF diode, 10 uA

* Input pair
xin1 left INP tail VSS sg13_lv_nmos w=4u l=0.5u $ moderate inversion, input gate about 20 fF
xin2 right INN tail VSS sg13_lv_nmos w=4u l=0.5u

* Diode loads and cross-coupled loads set the hysteresis
xdiode1 left left VDD VDD sg13_lv_pmos w=3u l=1u ng=3 $ three units, the reference of the ratio
xdiode2 right right VDD VDD sg13_lv_pmos w=3u l=1u ng=3
xcross1 left right VDD VDD sg13_lv_pmos w=4u l=1u ng=4 $ four units, ratio 1.33 gives about 10 mV
xcross2 right left VDD VDD sg13_lv_pmos w=4u l=1u ng=4

* Output stage mirrors the diode loads
xcopy1 mirror right VDD VDD sg13_lv_pmos w=6u l=1u ng=6 $ twice the diode load for a faster output
xcopy2 stage left VDD VDD sg13_lv_pmos w=6u l=1u ng=6
xmirror1 mirror mirror VSS VSS sg13_lv_nmos w=4u l=1u ng=4
xmirror2 stage mirror VSS VSS sg13_lv_nmos w=4u l=1u ng=4

* Buffer to CMOS levels
xbuffer1n buffer stage VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbuffer1p buffer stage VDD VDD sg13_lv_pmos w=1u l=0.13u
xbuffer2n OUT buffer VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the detector and the search input
xbuffer2p OUT buffer VDD VDD sg13_lv_pmos w=2u l=0.13u

.ends comparator
