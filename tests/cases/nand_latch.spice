* NAND SR latch driven straight from OUTP and OUTN, the first latch of the block.
* Its state loads one core output more than the other, which shows as hysteresis.
XL1a NQB OUTN L1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1b L1 NQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1c NQB OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL1d NQB NQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL2a NQ OUTP L2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL2b L2 NQB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL2c NQ OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL2d NQ NQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIBQn Q NQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIBQp Q NQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XIBQBn QB NQB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIBQBp QB NQB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
