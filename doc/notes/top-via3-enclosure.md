# Via3 enclosure in the top level

The first top level drew its m4 columns and pads exactly one via3 contact wide (0.32 um). Magic's via3 contact already holds the m3 enclosure, but m4 must still reach 0.005 um beyond it (met4.3). Both Magic and KLayout reported it at every via3, 231 and 182 places.

The m4 columns and the m4 pads of the via stacks are now 0.34 um wide. At the 0.7 um pitch of the core's trunks that leaves 0.36 um between columns, over the 0.3 um that m4 needs.
