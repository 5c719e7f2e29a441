# bad case: nothing but this comment.
# expect: :1: missing key case\.name
