def replace_marked(text, begin, end, lines):
    """text with the lines between the begin and end marker lines replaced by lines."""
    head, _, rest = text.partition(begin)
    _, _, tail = rest.partition(end)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail
