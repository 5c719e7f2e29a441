"""`obrin size`: the ladder of a case sized for max |DNL| < goal over the
sweep's points (obrin.size.run)."""
