/* bad liberty: nothing but this comment. */
/* expect: :1: does not start with a library group */
