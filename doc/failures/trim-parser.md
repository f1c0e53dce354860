# Trim parser read across lines

The trim search's pattern for `name = value` allowed white space, including a line break, around the equals sign. A name printed with no value could then take the number from the next line.

Fix: only spaces and tabs are allowed around the equals sign, and a test covers a value that is missing.
