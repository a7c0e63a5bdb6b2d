continuation lines and comments
* a full-line comment
R1 IN mid
+ 10K ; the rest is a comment
   * an indented comment

C1 mid 0 1P $ a comment after a dollar
V1 in 0 DC 1
+ AC 1 $ and another
.control
set num_threads=1
op
.endc
.op
.end
r2 after end 1k
