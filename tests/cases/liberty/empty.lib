/* Hand-written garbled case: a comment and no library group */
