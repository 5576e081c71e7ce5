Device name run into its node
=============================

The first reference deck with the bias strings named xmbpot00 to xmbpot31
failed every run with "unknown subckt: xref.xmbpot00apot", because an
eight-letter name filled its column and ran into the drain node. The bias
units were renamed to seven letters or fewer, and every name now leaves a
space before its first node.
