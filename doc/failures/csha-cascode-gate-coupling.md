# csha: common-mode margin lost through the local cascode gates

The local cascode gates vcasp and vcasn are 1 uA diodes, about 50 kohm. Every holder, copy and sink cascode couples its source swing into them, and in common mode these add up, so cm_loop read 27 degrees at ff_1v9_70 while the differential sample loop had 46. A 0.8 pF MIM capacitor on each gate restored 44 to 48 degrees.
