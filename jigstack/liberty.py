import copy
import math
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from jigstack import files


class LibertyError(Exception):
    pass


# original holds a read statement's key at reading, the blanks and comments
# before it, and its own text, which is None where OpenSTA would refuse it, as
# after a list that ends in a comma. The writer prints that text while the key holds.
@dataclass
class Attribute:
    name: str
    value: str
    line: int = field(default=0, compare=False)
    comments: list[str] = field(default_factory=list, compare=False)
    original: "tuple | None" = field(default=None, compare=False, repr=False)


@dataclass
class ComplexAttribute:
    name: str
    values: list[str]
    line: int = field(default=0, compare=False)
    comments: list[str] = field(default_factory=list, compare=False)
    original: "tuple | None" = field(default=None, compare=False, repr=False)


_MISSING = object()


@dataclass
class Group:
    name: str
    args: list[str]
    children: list = field(default_factory=list)
    line: int = field(default=0, compare=False)
    comments: list[str] = field(default_factory=list, compare=False)
    closing_comments: list[str] = field(default_factory=list, compare=False)
    original: "tuple | None" = field(default=None, compare=False, repr=False)
    original_closing: "tuple | None" = field(default=None, compare=False, repr=False)

    def groups(self, name=None) -> list["Group"]:
        return [child for child in self.children
                if isinstance(child, Group) and (name is None or child.name == name)]

    def group(self, name, arg=None) -> "Group | None":
        for child in self.children:
            if isinstance(child, Group) and child.name == name:
                if arg is None or (child.args and unquote(child.args[0]) == arg):
                    return child
        return None

    def attribute(self, name) -> "Attribute | None":
        for child in self.children:
            if isinstance(child, Attribute) and child.name == name:
                return child
        return None

    def value(self, name, default=_MISSING) -> str:
        attribute = self.attribute(name)
        if attribute is None:
            if default is _MISSING:
                raise KeyError(f"{self.name} ({', '.join(self.args)}) has no attribute {name}")
            return default
        return unquote(attribute.value)

    def set(self, name, value: str) -> None:
        attribute = self.attribute(name)
        if attribute is None:
            self.children.append(Attribute(name, value))
        else:
            attribute.value = value

    def complex(self, name) -> "ComplexAttribute | None":
        for child in self.children:
            if isinstance(child, ComplexAttribute) and child.name == name:
                return child
        return None


@dataclass
class Library(Group):
    leading_comment: str = ""
    source: str = field(default="<string>", compare=False, repr=False)
    trailing_comments: list[str] = field(default_factory=list, compare=False)
    original_leading: "tuple | None" = field(default=None, compare=False, repr=False)
    original_trailing: "tuple | None" = field(default=None, compare=False, repr=False)


def _key(node):
    if isinstance(node, Attribute):
        return (node.name, node.value, tuple(node.comments))
    if isinstance(node, ComplexAttribute):
        return (node.name, tuple(node.values), tuple(node.comments))
    return (node.name, tuple(node.args), tuple(node.comments))


# tokenizer
# each match is the skipped white space and comments, then one token or the end
# of the text; a backslash before a newline is skipped like a blank, and the
# last alternatives catch an unterminated comment or string and a stray character
_COMMENT = r'/\*[^*]*\*+(?:[^/*][^*]*\*+)*/'
_LINE_COMMENT = r'//[^\n]*'
_SKIP = r'\s*+(?:(?:\\\r?\n|' + _COMMENT + r'|' + _LINE_COMMENT + r')\s*)*+'
_STRING = r'"[^"\\\n]*(?:\\(?:\r?\n|.)[^"\\\n]*)*"'
_CHARACTER = r'[A-Za-z0-9_.+\-]'
_BUS = r'\[[A-Za-z0-9_:.]*\]'
_WORD = rf'{_CHARACTER}+(?:{_BUS}{_CHARACTER}*)*|{_BUS}(?:{_CHARACTER}|{_BUS})*'


def _expression(between):
    term = rf"(?:[!(]{between})*+(?:{_WORD})(?:{between}[')])*+"
    return rf"{term}(?:{between}(?:[&|^*+\-]|/(?![/*])){between}{term})*+"


# a simple attribute's value is taken with its colon, so that an unquoted
# expression such as !D or 0.3 * VDD is one lexeme; its terms may be parted by
# blanks, comments and line continuations
_BETWEEN = r'(?:[ \t]|\\\r?\n|' + _COMMENT + r')*+'
_TOKEN = re.compile(_SKIP + r'(?:(' + _STRING + r')|(' + _WORD + r')|(:)' + _SKIP + r'(' + _expression(_BETWEEN)
                    + r')?|([(){};,])|(/\*|"|\S|\Z))', re.S)
_LEXEME = re.compile(_STRING + r'|' + _WORD, re.S)
_VALUE = re.compile(_STRING + r'|' + _expression(r'[ \t]*+'), re.S)
_NAME = re.compile(_WORD)
_COMMENTS = re.compile(r'(?:\s|' + _COMMENT + r')*')
_CONTINUATION = re.compile(r'\\\r?\n')
_INSIDE = re.compile(r'[ \t]*+(?:(?:' + _COMMENT + r'|\\\r?\n)[ \t]*+)++')
_LEADING = re.compile(rf'({_COMMENT})|{_LINE_COMMENT}')
_ANY_COMMENT = re.compile(rf'{_COMMENT}|{_LINE_COMMENT}')
_BLOCK_COMMENT = re.compile(_COMMENT)
_MARK = re.compile(r'/[/*]')
_GAP = re.compile(r'\\\r?\n|' + _COMMENT + r'|//|\n')
_STRING_TOKEN, _WORD_TOKEN, _COLON_TOKEN, _VALUE_GROUP = 1, 2, 3, 4


def _shown(text):
    return text.encode("utf-8", "surrogateescape").decode("utf-8", "backslashreplace")


def _block(comment):
    if not comment.startswith("//"):
        return comment
    body = comment[2:].strip()
    if "*/" in body:
        return None
    return f"/* {body} */" if body else "/* */"


def _blocks(text):
    return _LEADING.sub(lambda match: match.group(1) or _block(match.group()) or match.group(), text)


def _balanced(value):
    depth = 0
    for character in value:
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth < 0:
                return False
    return depth == 0


class _Parser:
    def __init__(self, text, source):
        self.text = text
        self.source = source
        self.newlines = [match.start() for match in re.finditer('\n', text)]
        self.lexemes = []
        self.kinds = []
        self.positions = []
        for match in _TOKEN.finditer(text):
            kind = match.lastindex
            lexeme = match.group(kind)
            if not lexeme:
                break
            if kind == _VALUE_GROUP:
                self.lexemes.append(":")
                self.kinds.append(_COLON_TOKEN)
                self.positions.append(match.start(_COLON_TOKEN))
                self.lexemes.append(lexeme)
                self.kinds.append(_WORD_TOKEN)
            else:
                self.lexemes.append(lexeme)
                self.kinds.append(kind)
            self.positions.append(match.start(kind))
        self.comments = self.find_comments()
        self.marked = sorted(self.comments, reverse=True)

    # comments keyed by the index of the token that follows them, or of the
    # unquoted value that holds them; only the rare '/*' and '//' marks are
    # looked at, so a file without comments costs one scan
    def find_comments(self):
        comments = {}
        text, positions, lexemes = self.text, self.positions, self.lexemes
        if not positions:
            return comments
        covered = positions[0]
        for match in _MARK.finditer(text, covered):
            at = match.start()
            if at < covered:
                continue
            index = bisect_right(positions, at)
            end = positions[index - 1] + len(lexemes[index - 1])
            if at < end:
                covered = end
                if self.kinds[index - 1] == _WORD_TOKEN:
                    found = _BLOCK_COMMENT.findall(lexemes[index - 1])
                    if found:
                        comments.setdefault(index - 1, []).extend(found)
                continue
            covered = positions[index] if index < len(positions) else len(text)
            found = _ANY_COMMENT.findall(text, end, covered)
            if found:
                comments.setdefault(index, []).extend(found)
        return comments

    def taken(self, end):
        comments = []
        marked = self.marked
        while marked and marked[-1] < end:
            comments.extend(self.comments[marked.pop()])
        return comments

    def line(self, index):
        if index >= len(self.positions):
            return len(self.newlines) + 1
        return bisect_right(self.newlines, self.positions[index]) + 1

    def fail(self, index, what):
        lexeme = self.lexemes[index] if index < len(self.lexemes) else ""
        if lexeme == "/*":
            what = "unterminated comment"
        elif lexeme == '"':
            what = "unterminated string"
        elif len(lexeme) == 1 and "\udc80" <= lexeme <= "\udcff":
            what = f"byte 0x{ord(lexeme) - 0xdc00:02x} outside a comment or string is not UTF-8"
        raise LibertyError(f"{self.source}:{self.line(index)}: {what}")

    def describe(self, index):
        if index >= len(self.lexemes):
            return "end of file"
        return f"'{_shown(self.lexemes[index][:40])}'"

    def is_value(self, index):
        return index < len(self.kinds) and self.kinds[index] <= _WORD_TOKEN

    def end(self, index, name, expected):
        # a statement may leave out its ';' at the end of its line, as the kit's
        # I/O and SRAM libraries do, or right before a '}', as OpenSTA reads; a
        # '//' comment after it keeps its line end, as in Yosys, so it needs the ';'
        if index >= len(self.positions):
            return index
        if self.lexemes[index] == ";":
            return index + 1
        start = self.positions[index - 1] + len(self.lexemes[index - 1])
        for match in _GAP.finditer(self.text, start, self.positions[index]):
            mark = match.group()
            if mark == "//":
                raise LibertyError(f"{self.source}:{self.line(index - 1)}: "
                                   f"the '//' comment after {name} needs a ';' before it")
            if mark[0] != "\\" and "\n" in mark:
                return index
        if self.lexemes[index] == "}":
            return index
        self.fail(index, f"expected {expected} after {name}, found {self.describe(index)}")

    def parse(self):
        lexemes = self.lexemes
        count = len(lexemes)
        if count == 0:
            raise LibertyError(f"{self.source}:1: no library group")
        # a '//' comment becomes a block comment, because OpenSTA does not read
        # it; one whose body holds '*/' is kept as it is and refused by the writer
        leading = self.text[:self.positions[0]]
        if "//" in leading:
            leading = _blocks(leading)
        leading = leading.strip()

        root = Group("", [], [])
        stack = [root]
        children = root.children
        marked = self.marked
        text, positions = self.text, self.positions
        written = positions[0]
        index = 0
        while index < count:
            lexeme = lexemes[index]

            # a ';' with no statement, such as one after a '}', is not data
            if lexeme == ";":
                index += 1
                continue

            if lexeme == "}":
                if len(stack) == 1:
                    self.fail(index, "'}' without an open group")
                group = stack[-1]
                if marked and marked[-1] <= index:
                    group.closing_comments = self.taken(index + 1)
                group.original_closing = (tuple(group.closing_comments), text[written:positions[index]])
                written = positions[index] + 1
                stack.pop()
                children = stack[-1].children
                index += 1
                continue

            if self.kinds[index] != _WORD_TOKEN:
                self.fail(index, f"unexpected {self.describe(index)}")
            separator = lexemes[index + 1] if index + 1 < count else None

            # simple attribute
            if separator == ":":
                if not self.is_value(index + 2):
                    self.fail(index + 2, f"expected a value for {lexeme}, found {self.describe(index + 2)}")
                value = lexemes[index + 2]
                if value[0] != '"':
                    # an unquoted expression keeps its blanks as written, and a
                    # comment or line continuation inside it is written as one blank
                    if "/*" in value or "\\" in value:
                        value = _INSIDE.sub(" ", value)
                    if ("(" in value or ")" in value) and not _balanced(value):
                        self.fail(index + 2, f"unbalanced parentheses in {lexeme} : {_shown(value)}")
                attribute = Attribute(lexeme, value, self.line(index))
                end = self.end(index + 3, lexeme, "';'")
                if marked and marked[-1] < end:
                    attribute.comments = self.taken(end)
                start, stop = positions[index], positions[end - 1] + len(lexemes[end - 1])
                attribute.original = ((lexeme, value, tuple(attribute.comments)), text[written:start],
                                      text[start:stop])
                written = stop
                children.append(attribute)
                index = end
                continue

            if separator != "(":
                self.fail(index + 1, f"expected ':' or '(' after {lexeme}, found {self.describe(index + 1)}")

            # argument list
            values = []
            ended_by_comma = False
            cursor = index + 2
            if cursor < count and lexemes[cursor] == ")":
                cursor += 1
            else:
                while True:
                    if not self.is_value(cursor):
                        self.fail(cursor, f"expected a value in {lexeme} (...), found {self.describe(cursor)}")
                    values.append(lexemes[cursor])
                    cursor += 1
                    if cursor < count and lexemes[cursor] == ",":
                        cursor += 1

                        # a comma may end the list, as Yosys reads it
                        if cursor < count and lexemes[cursor] == ")":
                            ended_by_comma = True
                            cursor += 1
                            break
                    elif cursor < count and lexemes[cursor] == ")":
                        cursor += 1
                        break
                    else:
                        self.fail(cursor, f"expected ',' or ')' in {lexeme} (...), found {self.describe(cursor)}")

            # group or complex attribute
            terminator = lexemes[cursor] if cursor < count else None
            if terminator == "{":
                group = Group(lexeme, values, [], self.line(index))
                if marked and marked[-1] <= cursor:
                    group.comments = self.taken(cursor + 1)
                start, stop = positions[index], positions[cursor] + 1
                group.original = ((lexeme, tuple(values), tuple(group.comments)), text[written:start],
                                  None if ended_by_comma else text[start:stop])
                written = stop
                children.append(group)
                stack.append(group)
                children = group.children
                index = cursor + 1
            else:
                if lexeme == "define" and len(values) != 3:
                    self.fail(index, f"define takes 3 values, found {len(values)}")
                attribute = ComplexAttribute(lexeme, values, self.line(index))
                end = self.end(cursor, f"{lexeme} (...)", "';' or '{'")
                if marked and marked[-1] < end:
                    attribute.comments = self.taken(end)
                start, stop = positions[index], positions[end - 1] + len(lexemes[end - 1])
                attribute.original = ((lexeme, tuple(values), tuple(attribute.comments)), text[written:start],
                                      None if ended_by_comma else text[start:stop])
                written = stop
                children.append(attribute)
                index = end

        if len(stack) > 1:
            group = stack[-1]
            raise LibertyError(f"{self.source}:{group.line}: group {group.name} ({', '.join(group.args)}) "
                               f"is not closed before the end of the file")
        libraries = [child for child in root.children if isinstance(child, Group) and child.name == "library"]
        others = [child for child in root.children if all(child is not library for library in libraries)]
        if others or len(libraries) != 1:
            line = others[0].line if others else libraries[1].line if libraries else 1
            raise LibertyError(f"{self.source}:{line}: expected exactly one library group")
        top = libraries[0]
        trailing = self.taken(count + 1)
        return Library(top.name, top.args, top.children, top.line, comments=top.comments,
                       closing_comments=top.closing_comments, original=top.original,
                       original_closing=top.original_closing, leading_comment=leading, source=self.source,
                       trailing_comments=trailing, original_leading=(leading, text[:positions[0]]),
                       original_trailing=(tuple(trailing), text[written:]))


def parse(text: str, source: str = "<string>") -> Library:
    return _Parser(text, source).parse()


# a byte that is not UTF-8 is read as a surrogate and written back as the same
# byte, so a Latin-1 comment or string survives the round trip
def read(path) -> Library:
    path = Path(path)
    return parse(path.read_text(encoding="utf-8", errors="surrogateescape"), str(path))


def write_file(path, library: Library, inputs=()) -> None:
    # every written file is parsed back before the rename puts it in place
    def check(temporary):
        again = parse(Path(temporary).read_text(encoding="utf-8", errors="surrogateescape"), str(path))
        if data(again) != data(library) or comments(again) != comments(library):
            raise LibertyError("the written text reads back as other data")

    files.write_text(path, write(library), inputs, check, errors="surrogateescape")


# writer
def _check_lexeme(lexeme, node, source):
    if not isinstance(lexeme, str) or _LEXEME.fullmatch(lexeme) is None:
        raise LibertyError(f"{source}:{node.line}: {lexeme!r} in {node.name} "
                           f"is not a Liberty word or string")


def _check_value(attribute, source):
    value = attribute.value
    if not isinstance(value, str) or _VALUE.fullmatch(value) is None or (
            value[0] != '"' and not _balanced(value)):
        raise LibertyError(f"{source}:{attribute.line}: {value!r} in {attribute.name} "
                           f"is not a Liberty value")


def _check_name(node, source):
    if not isinstance(node.name, str) or _NAME.fullmatch(node.name) is None:
        raise LibertyError(f"{source}:{node.line}: {node.name!r} is not a Liberty name")


def _describe(node):
    if isinstance(node, Group):
        return f"{node.name} ({', '.join(node.args)})"
    return node.name


def _unwritable(comment, where, node, source):
    return LibertyError(f"{source}:{node.line}: the comment {_shown(comment)!r} {where} {_describe(node)} "
                        f"holds '*/', so it cannot be written as a /* */ comment")


# a '//' comment is written as a block comment, because OpenSTA does not read it
def _written_comments(comments, node, where, source):
    written = []
    for comment in comments:
        if not isinstance(comment, str) or _ANY_COMMENT.fullmatch(comment) is None:
            raise LibertyError(f"{source}:{node.line}: {comment!r} {where} {_describe(node)} "
                               f"is not a Liberty comment")
        block = _block(comment)
        if block is None:
            raise _unwritable(comment, where, node, source)
        written.append(block)
    return written


# give a statement that was read without its ';' one when no line end follows
# it before the next statement, which would otherwise run on. Yosys refuses even
# a '}' on the same line. No '//' comment stands in kept text, because a
# statement or brace that holds one is written anew.
_END = re.compile(r'\\\r?\n|' + _COMMENT + r'|\n|;')


def _needs_semicolon(gap):
    for match in _END.finditer(gap):
        mark = match.group()
        if mark == ";" or (mark[0] != "\\" and "\n" in mark):
            return False
    return True


def _line_comment(comments):
    return any(comment.startswith("//") for comment in comments)


def _line_comments_in(text):
    return any(match.group(1) is None for match in _LEADING.finditer(text))


def _gap_holds(gap, comments):
    return not _line_comment(comments) and _ANY_COMMENT.findall(gap) == list(comments)


def _attribute_text(attribute, indent, source):
    _check_name(attribute, source)
    _check_value(attribute, source)
    return f"{attribute.name} : {attribute.value};"


def _complex_text(attribute, indent, source):
    _check_name(attribute, source)
    for value in attribute.values:
        _check_lexeme(value, attribute, source)
    if attribute.name == "values" and len(attribute.values) > 1:
        # table rows one to a line, as the kit writes them
        rows = "".join(f"\n{indent}  {value}, \\" for value in attribute.values[:-1])
        return f"values ( \\{rows}\n{indent}  {attribute.values[-1]} \\\n{indent});"
    return f"{attribute.name} ({', '.join(attribute.values)});"


def _heading(group, source):
    _check_name(group, source)
    for argument in group.args:
        _check_lexeme(argument, group, source)
    return f"{group.name} ({', '.join(group.args)})"


def _header_text(group, indent, source):
    return _heading(group, source) + " {"


class _Writer:
    def __init__(self, source):
        self.source = source
        self.chunks = []
        self.open = False

    def kept(self, gap, body):
        if self.open and _needs_semicolon(gap):
            self.chunks.append(";")
        self.chunks += (gap, body)
        self.open = body[-1] not in ";{}"

    def new(self, node, comments, where, indent, body):
        if comments:
            self.chunks.extend(f"\n{indent}{comment}"
                               for comment in _written_comments(comments, node, where, self.source))
        self.chunks.append(f"\n{indent}{body}")
        self.open = False

    # a statement keeps its text while its key holds, and its blanks and
    # comments when only its value or arguments changed
    def statement(self, node, depth, text):
        indent = "  " * depth
        original = node.original
        if original is not None:
            key = _key(node)
            if key == original[0] and original[2] is not None and not _line_comment(node.comments):
                self.kept(original[1], original[2])
                return
            if key[-1] == original[0][-1] and _gap_holds(original[1], node.comments):
                self.kept(original[1], text(node, indent, self.source))
                return
        self.new(node, node.comments, "before", indent, text(node, indent, self.source))

    def library_header(self, library):
        original = library.original
        if (original is not None and _key(library) == original[0] and original[2] is not None
                and not _line_comment(library.comments)):
            self.kept(original[1], original[2])
            return

        # the library's own comments stay in its header line, because on a line
        # before it they would be read back into the leading comment, and Yosys
        # ends a statement at a line break between ')' and '{'
        comments = _written_comments(library.comments, library, "in", self.source)
        self.chunks.append(" ".join([_heading(library, self.source), *comments, "{"]))
        self.open = False

    def group(self, group, depth):
        if depth == 0:
            self.library_header(group)
        else:
            self.statement(group, depth, _header_text)

        # statements in the group
        for child in group.children:
            if isinstance(child, Attribute):
                self.statement(child, depth + 1, _attribute_text)
            elif isinstance(child, ComplexAttribute):
                self.statement(child, depth + 1, _complex_text)
            elif isinstance(child, Group):
                self.group(child, depth + 1)
            else:
                raise LibertyError(f"{self.source}:{group.line}: {type(child).__name__} in {group.name} "
                                   f"is not a Liberty statement")

        # closing brace
        original = group.original_closing
        closing = group.closing_comments
        if original is not None and original[0] == tuple(closing) and not _line_comment(closing):
            self.kept(original[1], "}")
            return
        indent = "  " * depth
        self.chunks.extend(f"\n{indent}  {comment}" for comment in _written_comments(
            closing, group, "before the closing brace of", self.source))
        self.chunks.append(f"\n{indent}}}")
        self.open = False


def write(library: Library) -> str:
    source = library.source
    writer = _Writer(source)

    # a leading comment that was read with '//' comments is written anew
    original = library.original_leading
    comment = library.leading_comment.strip()
    if original is not None and original[0] == library.leading_comment and not _line_comments_in(original[1]):
        writer.chunks.append(original[1])
    elif comment:
        if "//" in comment:
            comment = _blocks(comment)
            for match in _LEADING.finditer(comment):
                if match.group(1) is None:
                    raise _unwritable(match.group(), "before", library, source)
        if _COMMENTS.fullmatch(comment) is None:
            raise LibertyError(f"{source}:{library.line}: the leading comment is not a /* */ comment")
        writer.chunks.append(f"{comment}\n\n")

    writer.group(library, 0)

    # comments after the library
    original = library.original_trailing
    trailing = library.trailing_comments
    if original is not None and original[0] == tuple(trailing) and not _line_comment(trailing):
        writer.chunks.append(original[1])
    else:
        writer.chunks.extend(f"\n{comment}" for comment in _written_comments(trailing, library, "after", source))
        writer.chunks.append("\n")
    return "".join(writer.chunks)


# equality key
def data(node) -> tuple:
    if isinstance(node, Attribute):
        return ("attribute", node.name, node.value)
    if isinstance(node, ComplexAttribute):
        return ("complex", node.name, tuple(node.values))
    if isinstance(node, Group):
        key = ("group", node.name, tuple(node.args), tuple(data(child) for child in node.children))
        if isinstance(node, Library):
            return ("library", node.leading_comment.strip()) + key
        return key
    raise TypeError(f"{type(node).__name__} is not a Liberty node")


# comment key
def _body(comment):
    if comment.startswith("//"):
        return comment[2:].strip()
    return comment[2:-2].strip()


def _comments(node, parent, found):
    if isinstance(node, Group):
        path = f"{parent}{node.name}({','.join(node.args)})"
    else:
        path = parent + node.name
    found.extend((path, _body(comment)) for comment in node.comments)
    if isinstance(node, Group):
        for child in node.children:
            _comments(child, path + "/", found)
        found.extend((path + "/}", _body(comment)) for comment in node.closing_comments)
    return path


# the path of a comment names the node that follows it, with '/}' for the
# closing brace of a group and '}' after the library's path for a comment after it
def comments(library: Library) -> tuple:
    found = []
    path = _comments(library, "", found)
    found.extend((path + "}", _body(comment)) for comment in getattr(library, "trailing_comments", []))
    return tuple(found)


def unquote(lexeme: str) -> str:
    if len(lexeme) >= 2 and lexeme[0] == '"' and lexeme[-1] == '"':
        return _CONTINUATION.sub("", lexeme[1:-1])
    return lexeme


# units
_PREFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6}
_NUMBER = re.compile(r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?")
_UNIT = re.compile(rf"({_NUMBER.pattern})([A-Za-z]*?)(s|V|A|W|ohm)")
_SIMPLE_UNITS = {
    "time": ("time_unit", "s"),
    "voltage": ("voltage_unit", "V"),
    "current": ("current_unit", "A"),
    "leakage_power": ("leakage_power_unit", "W"),
    "resistance": ("pulling_resistance_unit", "ohm"),
}


def _scale(library, name, line, multiplier, prefix, lexeme):
    if prefix not in _PREFIXES:
        raise LibertyError(f"{library.source}:{line}: {name} {lexeme} has an unknown prefix '{prefix}'")
    return float(multiplier) * _PREFIXES[prefix]


def units(library: Library) -> dict[str, float]:
    scales = {}
    for quantity, (name, symbol) in _SIMPLE_UNITS.items():
        attribute = library.attribute(name)
        if attribute is None:
            raise LibertyError(f"{library.source}:{library.line}: library has no {name}")
        match = _UNIT.fullmatch(unquote(attribute.value).strip())
        if match is None or match.group(3) != symbol:
            raise LibertyError(f"{library.source}:{attribute.line}: "
                               f"{name} {attribute.value} is not a unit of {symbol}")
        scales[quantity] = _scale(library, name, attribute.line,
                                  match.group(1), match.group(2), attribute.value)

    # capacitance is given as (multiplier, pf) with the farad in lower case
    capacitance = library.complex("capacitive_load_unit")
    if capacitance is None:
        raise LibertyError(f"{library.source}:{library.line}: library has no capacitive_load_unit")
    lexeme = f"({', '.join(capacitance.values)})"
    if len(capacitance.values) != 2:
        raise LibertyError(f"{library.source}:{capacitance.line}: "
                           f"capacitive_load_unit {lexeme} needs two values")
    multiplier = unquote(capacitance.values[0])
    unit = unquote(capacitance.values[1]).lower()
    if _NUMBER.fullmatch(multiplier) is None or not unit.endswith("f"):
        raise LibertyError(f"{library.source}:{capacitance.line}: "
                           f"capacitive_load_unit {lexeme} is not a unit of F")
    scales["capacitance"] = _scale(library, "capacitive_load_unit", capacitance.line,
                                   multiplier, unit[:-1], lexeme)
    order = ("time", "voltage", "current", "leakage_power", "capacitance", "resistance")
    return {quantity: scales[quantity] for quantity in order}


# editing
def cell_name(group: Group, source="<string>") -> str:
    if len(group.args) != 1:
        raise LibertyError(f"{source}:{group.line}: cell ({', '.join(group.args)}) does not name one cell")
    return unquote(group.args[0])


def cell_names(library: Library) -> list[str]:
    names = [cell_name(group, library.source) for group in library.groups("cell")]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibertyError(f"{library.source}: cells listed twice: {', '.join(repeated)}")
    return names


def subset(library: Library, cells) -> Library:
    wanted = list(cells)
    if not wanted:
        raise LibertyError(f"{library.source}: no cells to keep")
    repeated = sorted({name for name in wanted if wanted.count(name) > 1})
    if repeated:
        raise LibertyError(f"{library.source}: cells given twice: {', '.join(repeated)}")
    present = cell_names(library)
    unknown = [name for name in wanted if name not in present]
    if unknown:
        raise LibertyError(f"{library.source}: no cell {', '.join(unknown)}")

    kept = copy.deepcopy(library)
    kept.children = [child for child in kept.children
                     if not (isinstance(child, Group) and child.name == "cell")
                     or cell_name(child, library.source) in wanted]
    return kept


# a leakage unit is kept as an exact decimal, so that a value moved from one
# unit to another is written with no rounding
_EXPONENTS = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "M": 6}


def leakage_unit(library: Library) -> Decimal:
    attribute = library.attribute("leakage_power_unit")
    if attribute is None:
        raise LibertyError(f"{library.source}:{library.line}: library has no leakage_power_unit")
    match = _UNIT.fullmatch(unquote(attribute.value).strip())
    if match is None or match.group(3) != "W" or match.group(2) not in _EXPONENTS:
        raise LibertyError(f"{library.source}:{attribute.line}: "
                           f"leakage_power_unit {attribute.value} is not a unit of W")
    return Decimal(match.group(1)).scaleb(_EXPONENTS[match.group(2)])


def _decimal(attribute, source):
    text = unquote(attribute.value).strip()
    try:
        number = Decimal(text)
    except InvalidOperation:
        number = None
    if number is None or not number.is_finite() or _NUMBER.fullmatch(text.lstrip("+-")) is None:
        raise LibertyError(f"{source}:{attribute.line}: {attribute.name} {attribute.value} is not a number")
    return number


def decimal_lexeme(number: Decimal) -> str:
    number = number.normalize()
    if number == 0:
        return "0"
    if -9 <= number.adjusted() < 15:
        return format(number, "f")
    return format(number, "e")


def _converted(attribute, source, factor):
    if factor == 1:
        _decimal(attribute, source)
        return copy.deepcopy(attribute)
    lexeme = decimal_lexeme(_decimal(attribute, source) * factor)
    return Attribute(attribute.name, lexeme, attribute.line, list(attribute.comments))


def _number_or_text(lexeme):
    text = unquote(lexeme).strip()
    try:
        return float(text)
    except ValueError:
        return text


def _nominal(library):
    return {child.name: child.value for child in library.children
            if isinstance(child, Attribute) and child.name.startswith("nom_")}


def operating_conditions(library: Library) -> "Group | None":
    groups = library.groups("operating_conditions")
    default = library.attribute("default_operating_conditions")
    if default is not None:
        found = library.group("operating_conditions", unquote(default.value))
        if found is None:
            raise LibertyError(f"{library.source}:{default.line}: default_operating_conditions "
                               f"{default.value} names no operating_conditions group")
        return found
    if len(groups) > 1:
        raise LibertyError(f"{library.source}: {len(groups)} operating_conditions groups and no "
                           f"default_operating_conditions")
    return groups[0] if groups else None


def voltage_maps(library: Library) -> dict:
    maps = {}
    for child in library.children:
        if isinstance(child, ComplexAttribute) and child.name == "voltage_map":
            if len(child.values) != 2:
                raise LibertyError(f"{library.source}:{child.line}: voltage_map "
                                   f"({', '.join(child.values)}) needs a name and a voltage")
            maps[unquote(child.values[0])] = child.values[1]
    return maps


def _compare(name, mine, theirs, base, view):
    if mine is None or theirs is None or _number_or_text(mine) != _number_or_text(theirs):
        shown = [value if value is not None else "absent" for value in (mine, theirs)]
        raise LibertyError(f"{name} differs: {shown[0]} in {base.source}, {shown[1]} in {view.source}")


def check_same_corner(base: Library, view: Library) -> None:
    mine, theirs = _nominal(base), _nominal(view)
    for name in sorted(set(mine) | set(theirs)):
        _compare(name, mine.get(name), theirs.get(name), base, view)

    conditions = [operating_conditions(library) for library in (base, view)]
    if conditions.count(None) == 1:
        shown = ["a group" if group else "none" for group in conditions]
        raise LibertyError(f"operating_conditions differ: {shown[0]} in {base.source}, "
                           f"{shown[1]} in {view.source}")
    if conditions[0] is not None:
        values = [{child.name: child.value for child in group.children if isinstance(child, Attribute)}
                  for group in conditions]
        for name in sorted(set(values[0]) | set(values[1])):
            _compare(f"operating_conditions {name}", values[0].get(name), values[1].get(name), base, view)

    maps = [voltage_maps(library) for library in (base, view)]
    if maps[0] and maps[1]:
        for name in sorted(set(maps[0]) | set(maps[1])):
            _compare(f"voltage_map {name}", maps[0].get(name), maps[1].get(name), base, view)


def new_text(node):
    # the node and everything in it are written with the fixed indentation
    node.original = None
    if isinstance(node, Library):
        node.original_leading = node.original_trailing = None
    if isinstance(node, Group):
        node.original_closing = None
        for child in node.children:
            new_text(child)
    return node


def _first_index(children, test, default):
    return next((index for index, child in enumerate(children) if test(child)), default)


def _is_leakage(child):
    return ((isinstance(child, Attribute) and child.name == "cell_leakage_power")
            or (isinstance(child, Group) and child.name == "leakage_power"))


def _is_group(child):
    return isinstance(child, Group)


def _merge_cell(cell, incoming, factor, view):
    name = cell_name(incoming, view.source)

    # pg pins where the base has none, and the pins' supplies with them
    supplies = []
    if not cell.groups("pg_pin"):
        supplies = [new_text(copy.deepcopy(group)) for group in incoming.groups("pg_pin")]
    if supplies:
        for pin in cell.groups("pin"):
            source = incoming.group("pin", unquote(pin.args[0])) if pin.args else None
            for related in ("related_power_pin", "related_ground_pin"):
                attribute = source.attribute(related) if source is not None else None
                if attribute is not None and pin.attribute(related) is None:
                    at = _first_index(pin.children, _is_group, len(pin.children))
                    pin.children.insert(at, Attribute(related, attribute.value))
    supply_names = {unquote(group.args[0]) for group in cell.groups("pg_pin") + supplies if group.args}

    # leakage of the view, in the base's unit
    total = incoming.attribute("cell_leakage_power")
    if total is None:
        raise LibertyError(f"{view.source}:{incoming.line}: {name} has no cell_leakage_power to merge")
    replacement = [new_text(_converted(total, view.source, factor))]
    for group in incoming.groups("leakage_power"):
        value = group.attribute("value")
        if value is None:
            raise LibertyError(f"{view.source}:{group.line}: {name} has a leakage_power group without a value")
        related = group.attribute("related_pg_pin")
        if related is not None and unquote(related.value) not in supply_names:
            raise LibertyError(f"{view.source}:{related.line}: {name} related_pg_pin {related.value} "
                               f"names no pg_pin of the merged cell")
        moved = copy.deepcopy(group)
        moved.children = [_converted(child, view.source, factor) if original is value else child
                          for original, child in zip(group.children, moved.children)]
        replacement.append(new_text(moved))

    # the view's leakage takes the place of the base's, or goes before the pins
    children = cell.children
    at = _first_index(children, _is_leakage, None)
    if at is None:
        at = _first_index(children, lambda child: _is_group(child) and child.name != "pg_pin", len(children))
    before = [child for child in children[:at] if not _is_leakage(child)]
    after = [child for child in children[at:] if not _is_leakage(child)]
    cell.children = before + supplies + replacement + after


def merge(base: Library, view: Library) -> Library:
    check_same_corner(base, view)
    factor = leakage_unit(view) / leakage_unit(base)
    merged = copy.deepcopy(base)
    cells = dict(zip(cell_names(merged), merged.groups("cell")))
    cell_names(view)
    for incoming in view.groups("cell"):
        name = cell_name(incoming, view.source)
        if name not in cells:
            raise LibertyError(f"{view.source}:{incoming.line}: cell {name} is not in {base.source}")
        _merge_cell(cells[name], incoming, factor, view)

    # voltage maps where the base has none
    maps = [child for child in view.children if isinstance(child, ComplexAttribute) and child.name == "voltage_map"]
    if maps and not voltage_maps(merged):
        children = merged.children
        after = [index for index, child in enumerate(children)
                 if isinstance(child, Attribute) and child.name.startswith("nom_")]
        at = after[-1] + 1 if after else _first_index(children, _is_group, len(children))
        children[at:at] = [new_text(copy.deepcopy(child)) for child in maps]
    return merged


# a path names groups by name and first argument, as in
# cell(sg13g2_inv_8)/pin(A)/capacitance; a group without arguments is named
# by its name alone
_STEP = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*(?:\(\s*([^()]*?)\s*\))?\s*")


def _steps(path):
    steps = []
    for part in path.split("/"):
        match = _STEP.fullmatch(part)
        if match is None:
            raise LibertyError(f"path {path!r}: {part!r} is not a step such as pin(A) or capacitance")
        steps.append((match.group(1), match.group(2)))
    return steps


def _find(group, name, argument, path):
    found = [child for child in group.groups(name)
             if (argument is None and not child.args)
             or (argument is not None and len(child.args) >= 1 and unquote(child.args[0]) == unquote(argument))]
    step = f"{name}({argument})" if argument is not None else name
    if not found:
        raise LibertyError(f"path {path!r} names nothing: no {step} in {group.name} ({', '.join(group.args)})")
    if len(found) > 1:
        raise LibertyError(f"path {path!r} is ambiguous: {len(found)} groups {step}")
    return found[0]


# OpenSTA 3.1.0 reads an unparsed area or capacitance as zero or as the
# library default, and a negative one as it stands, all without a warning
_SIGNED_NUMBER = re.compile(r"[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
_SUFFIXED = re.compile(_SIGNED_NUMBER.pattern + r"[A-Za-z]+")
_SIZES = re.compile(r"(?:.*_)?(?:area|capacitance)|.*_pin_cap")


def _kind(lexeme):
    if lexeme[0] == '"':
        return "quoted string"
    if _SIGNED_NUMBER.fullmatch(lexeme):
        return "number"
    return "bare word"


def _finite(lexeme):
    try:
        return math.isfinite(float(unquote(lexeme)))
    except ValueError:
        return True


def _check_kind(path, name, lexeme, old):
    if lexeme[0] != '"' and _SUFFIXED.fullmatch(lexeme):
        raise LibertyError(f"path {path!r}: {lexeme} is a number with a unit suffix; give the number alone, "
                           f"in the library's unit")

    # refuse every spelling that float takes as infinite or nan, because OpenSTA
    # reads 1e999 and inf as infinity and nan as nan without a warning
    if not _finite(lexeme):
        raise LibertyError(f"path {path!r}: {lexeme} is not a finite number")
    kind = _kind(lexeme)
    if old is not None and _kind(old) != kind:
        raise LibertyError(f"path {path!r}: {lexeme} is a {kind}, but the old value {old} is a {_kind(old)}")
    if _SIZES.fullmatch(name):
        if kind != "number":
            raise LibertyError(f"path {path!r}: {name} takes a number, not the {kind} {lexeme}")
        if Decimal(lexeme) < 0:
            raise LibertyError(f"path {path!r}: {name} {lexeme} is negative")


def edit(library: Library, path: str, value: "str | None" = None, add: bool = False) -> Library:
    # a value sets the attribute, or adds it when asked to, and no value removes it
    steps = _steps(path)
    *groups, (name, argument) = steps
    if argument is not None:
        raise LibertyError(f"path {path!r} ends in a group; it must end in an attribute")
    edited = copy.deepcopy(library)
    target = edited
    for group_name, group_argument in groups:
        target = _find(target, group_name, group_argument, path)

    attributes = [child for child in target.children if isinstance(child, Attribute) and child.name == name]
    others = [child for child in target.children if not isinstance(child, Attribute) and child.name == name]
    if others:
        raise LibertyError(f"path {path!r} names a {type(others[0]).__name__}, not a simple attribute")
    if len(attributes) > 1:
        raise LibertyError(f"path {path!r} is ambiguous: {len(attributes)} attributes {name}")

    if value is None:
        if add:
            raise LibertyError(f"path {path!r}: an attribute is added with a value, not removed")
        if not attributes:
            raise LibertyError(f"path {path!r} names nothing: no attribute {name} to remove")
        target.children.remove(attributes[0])
        return edited
    if add and attributes:
        raise LibertyError(f"path {path!r} names an attribute that exists; set it without --add")
    if not add and not attributes:
        raise LibertyError(f"path {path!r} names nothing: no attribute {name} in {_describe(target)}; "
                           f"give --add to add it")

    lexeme = value.strip()
    if _VALUE.fullmatch(lexeme) is None or (lexeme[0] != '"' and not _balanced(lexeme)):
        raise LibertyError(f"{value!r} is not a Liberty value; quote a string such as \"A&B\"")
    _check_kind(path, name, lexeme, attributes[0].value if attributes else None)
    if attributes:
        attributes[0].value = lexeme
    else:
        at = _first_index(target.children, _is_group, len(target.children))
        target.children.insert(at, Attribute(name, lexeme))
    return edited
