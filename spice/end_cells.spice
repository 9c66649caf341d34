* end cell: the top of the ladder, tap 60 to 64

.subckt end_top VSS BOT T1 T2 T3 TOP
Xlad BOT T1 T2 T3 TOP VSS ladder_segment
.ends end_top
