Inline comment glued to a parameter
===================================

The reference deck stopped with "Syntax error: letter [$]" after the cascode
devices were edited, because their size comments followed "ps=1.58$" with no
space, and ngspice read the dollar sign as part of the value. ngspice only
takes " $ " as an inline comment when a space precedes it. A space was put
before every inline comment. The scratch operating-point run of the reference
at tt showed it.
