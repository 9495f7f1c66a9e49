# Divider froze in an illegal state

The first hold logic stopped cell 0's clock as soon as mod0 was high. After power-up the chain could freeze in a state that has mod0 high but is not the end of a cycle, and then the first feedback edge after release came at the wrong count. The hold now stops the clock only in the end-of-cycle state (every mod high, every div low), which is the same for every N. A model of all 64 chain states shows that the chain always reaches it.
