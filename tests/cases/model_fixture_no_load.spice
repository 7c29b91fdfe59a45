* bench interface without a load on out
rsource source in 1k
cin_extra in 0 2p
