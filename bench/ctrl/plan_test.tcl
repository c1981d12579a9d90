# make test, control block (mk/ctrl.mk): the register and DAC checks stop their
# targets; the planted fault (one Vc bit of the register flipped)
fault vc_bit_flip
