* ----------------------------------------------------------------------------
* fessa_slice.spice  one output bit over two columns
* ----------------------------------------------------------------------------

.include fessa_precharge.spice
.include fessa_colmux.spice
.include fessa_writedrv.spice
.include fessa_sa.spice

.subckt fessa_slice bl0 blb0 bl1 blb1 pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd vss

Xprecharge0 bl0 blb0 pre_n vpre fessa_precharge
Xprecharge1 bl1 blb1 pre_n vpre fessa_precharge
Xcolmux     bl0 blb0 bl1 blb1 col col_n dl dlb vpre vss fessa_colmux
Xwritedrv   dl dlb wdata wd_en vdd vss fessa_writedrv
Xsa         dl dlb amp_en sa_en rst_n vbias q vdd vss fessa_sa

.ends fessa_slice
