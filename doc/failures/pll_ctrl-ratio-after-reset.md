# A ratio written right after reset was lost

In the first bench run the starts at N = 6 and 7 locked at 600 MHz. The bench writes the ratio on the first reference edge after reset, as the cold-start runner does on the second. The register group was then released through the reference domain's reset synchroniser, two edges after rst_n, and the write fell inside that time.

The fix releases the register group by rst_n directly. Its flops hold their reset values unless written, so the asynchronous release cannot upset them. A ratio written during the fast start or the preset no longer restarts the sequence either, because the band search that follows runs at the new ratio anyway.
