* rated drive, available power from the 50-ohm source, frozen at ss_hot with 1 dB of overdrive
.param prated_dbm=0
