* rated drive, available power from the 50-ohm source (frozen in issue 2)
.param prated_dbm=0
