# Weak keepers held a synchroniser node

Keepers of one rvt fin at l = 40 nm were added to hold the synchroniser's dynamic nodes. They were stronger than the one-fin slvt stacked clocked inverters that drive those nodes, so hold2 never fell. The keepers were replaced by clocked feedback, which is off while the node is driven, so nothing fights.
