/* bad liberty: a SPEF header, not a library (OBRIN's sample otherwise). */
/* expect: :3: does not start with a library group */
*SPEF "IEEE 1481-1998"
*DESIGN "line4"
