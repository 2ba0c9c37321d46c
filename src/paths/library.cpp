// ============================================================================
//  library.cpp  Cell pins and functions of a Liberty file
// ============================================================================
#include "paths/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

namespace uftex::paths {

namespace {

// ----------------------------------------------------------------------------
//  Tokens
// ----------------------------------------------------------------------------
struct LibertyToken {
  enum Kind { Word, Text, Symbol, End };
  Kind        kind = End;
  std::string text;   // a string without its quotes
  int         line = 0;
};

class LibertyLexer {
 public:
  LibertyLexer(std::string text, std::string path) : text_(std::move(text)), path_(std::move(path)) {}

  LibertyToken next();
  LibertyToken peek() {
    const std::size_t at = at_;
    const int         line = line_;
    LibertyToken      token = next();
    at_   = at;
    line_ = line;
    return token;
  }

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw PathError(path_ + ":" + std::to_string(line) + ": " + message);
  }

 private:
  int  current() const { return at_ < text_.size() ? static_cast<unsigned char>(text_[at_]) : -1; }
  int  ahead() const { return at_ + 1 < text_.size() ? static_cast<unsigned char>(text_[at_ + 1]) : -1; }
  void advance() {
    if (text_[at_] == '\n') ++line_;
    ++at_;
  }

  std::string text_;
  std::string path_;
  std::size_t at_   = 0;
  int         line_ = 1;
};

bool is_symbol(int c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

LibertyToken LibertyLexer::next() {
  // Blanks, comments and line continuations
  for (;;) {
    const int c = current();
    if (c < 0) return {LibertyToken::End, "", line_};
    if (std::isspace(c)) {
      advance();
    } else if (c == '\\' && (ahead() == '\n' || ahead() == '\r')) {
      advance();
    } else if (c == '/' && ahead() == '*') {
      const int start = line_;
      advance();
      advance();
      while (current() >= 0 && !(current() == '*' && ahead() == '/')) advance();
      if (current() < 0) fail(start, "comment is never closed");
      advance();
      advance();
    } else {
      break;
    }
  }

  LibertyToken token;
  token.line = line_;
  const int c = current();
  if (c == '"') {
    advance();
    while (current() != '"') {
      if (current() < 0 || current() == '\n') fail(token.line, "string is never closed");
      token.text += static_cast<char>(current());
      advance();
    }
    advance();
    token.kind = LibertyToken::Text;
    return token;
  }
  if (is_symbol(c)) {
    token.kind = LibertyToken::Symbol;
    token.text = std::string(1, static_cast<char>(c));
    advance();
    return token;
  }
  while (current() >= 0 && !std::isspace(current()) && !is_symbol(current()) && current() != '"' &&
         !(current() == '/' && ahead() == '*')) {
    token.text += static_cast<char>(current());
    advance();
  }
  token.kind = LibertyToken::Word;
  return token;
}

std::string describe(const LibertyToken& token) {
  return token.kind == LibertyToken::End ? "end of file" : "'" + token.text + "'";
}

// ----------------------------------------------------------------------------
//  Groups and attributes
// ----------------------------------------------------------------------------
// A group "name (arguments) { ... }", a simple attribute "name : value ;" or a complex
// attribute "name (arguments) ;"
struct Statement {
  std::string              name;
  std::vector<std::string> arguments;
  std::string              value;
  bool                     group = false;
  std::vector<Statement>   children;
  int                      line = 0;
};

bool is_value(const LibertyToken& token) { return token.kind == LibertyToken::Word || token.kind == LibertyToken::Text; }

Statement read_statement(LibertyLexer& lexer) {
  const LibertyToken name = lexer.next();
  if (name.kind != LibertyToken::Word) lexer.fail(name.line, "expected an attribute or group, found " + describe(name));
  Statement statement;
  statement.name = name.text;
  statement.line = name.line;

  const LibertyToken mark = lexer.next();
  if (mark.kind == LibertyToken::Symbol && mark.text == ":") {
    const LibertyToken value = lexer.next();
    if (!is_value(value)) lexer.fail(value.line, "expected the value of " + name.text + ", found " + describe(value));
    const LibertyToken end = lexer.next();
    if (end.kind != LibertyToken::Symbol || end.text != ";")
      lexer.fail(end.line, "expected ';' after the value of " + name.text + ", found " + describe(end));
    statement.value = value.text;
    return statement;
  }
  if (mark.kind != LibertyToken::Symbol || mark.text != "(")
    lexer.fail(mark.line, "expected ':' or '(' after " + name.text + ", found " + describe(mark));

  LibertyToken token = lexer.next();
  while (!(token.kind == LibertyToken::Symbol && token.text == ")")) {
    if (!is_value(token)) lexer.fail(token.line, "expected an argument of " + name.text + ", found " + describe(token));
    statement.arguments.push_back(token.text);
    token = lexer.next();
    if (token.kind == LibertyToken::Symbol && token.text == ",") {
      token = lexer.next();
    } else if (!(token.kind == LibertyToken::Symbol && token.text == ")")) {
      lexer.fail(token.line, "expected ',' or ')' in " + name.text + ", found " + describe(token));
    }
  }

  const LibertyToken after = lexer.next();
  if (after.kind == LibertyToken::Symbol && after.text == ";") return statement;
  if (after.kind != LibertyToken::Symbol || after.text != "{")
    lexer.fail(after.line, "expected ';' or '{' after " + name.text + " (...), found " + describe(after));
  statement.group = true;
  for (;;) {
    const LibertyToken inside = lexer.peek();
    if (inside.kind == LibertyToken::End)
      lexer.fail(statement.line, "group " + name.text + " is never closed");
    if (inside.kind == LibertyToken::Symbol && inside.text == "}") {
      lexer.next();
      return statement;
    }
    statement.children.push_back(read_statement(lexer));
  }
}

const Statement* attribute(const Statement& group, const std::string& name, const std::string& where) {
  const Statement* found = nullptr;
  for (const Statement& child : group.children) {
    if (child.group || child.name != name) continue;
    if (found) throw PathError(where + ":" + std::to_string(child.line) + ": " + name + " is given twice");
    found = &child;
  }
  return found;
}

// One library group and nothing after it
Statement read_library(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw PathError(path + ": cannot read the library");
  std::ostringstream text;
  text << file.rdbuf();

  LibertyLexer    lexer(text.str(), path);
  const Statement library = read_statement(lexer);
  if (!library.group || library.name != "library" || library.arguments.size() != 1)
    lexer.fail(library.line, "the file does not begin with a library group");
  const LibertyToken end = lexer.next();
  if (end.kind != LibertyToken::End) lexer.fail(end.line, "only one library is read, found " + describe(end));
  return library;
}

// ----------------------------------------------------------------------------
//  Pins of one cell
// ----------------------------------------------------------------------------
struct CellPins {
  std::string              name;
  std::vector<std::string> inputs;   // file order
  const Statement*         output = nullptr;
};

CellPins pins_of(const Statement& cell, const std::string& path) {
  const auto fail = [&](int line, const std::string& message) {
    throw PathError(path + ":" + std::to_string(line) + ": " + message);
  };
  if (cell.arguments.size() != 1) fail(cell.line, "cell group without one name");
  CellPins pins;
  pins.name = cell.arguments[0];
  for (const Statement& pin : cell.children) {
    if (pin.group && (pin.name == "bus" || pin.name == "bundle"))
      fail(pin.line, "cell " + pins.name + " has a " + pin.name + ", which is not read");
    if (!pin.group || pin.name != "pin") continue;
    if (pin.arguments.size() != 1) fail(pin.line, "pin group of " + pins.name + " without one name");
    const std::string& name      = pin.arguments[0];
    const Statement*   direction = attribute(pin, "direction", path);
    if (!direction) fail(pin.line, "pin " + name + " of " + pins.name + " has no direction");
    if (direction->value == "input") {
      if (attribute(pin, "function", path)) fail(pin.line, "input " + name + " of " + pins.name + " has a function");
      pins.inputs.push_back(name);
    } else if (direction->value == "output") {
      if (pins.output) fail(pin.line, "cell " + pins.name + " has a second output, " + name);
      pins.output = &pin;
    } else {
      fail(direction->line, "pin " + name + " of " + pins.name + " is " + direction->value + ", neither input nor output");
    }
  }
  if (pins.inputs.empty() || !pins.output) fail(cell.line, "cell " + pins.name + " needs inputs and one output");
  const std::set<std::string> distinct(pins.inputs.begin(), pins.inputs.end());
  if (distinct.size() != pins.inputs.size() || distinct.count(pins.output->arguments[0]))
    fail(cell.line, "cell " + pins.name + " names a pin twice");
  return pins;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Cell models
// ----------------------------------------------------------------------------
std::map<std::string, CellModel> read_liberty_models(const std::string& path, const std::vector<std::string>& cells) {
  const Statement                  library = read_library(path);
  std::map<std::string, CellModel> models;
  for (const std::string& cell : cells) {
    const Statement* group = nullptr;
    for (const Statement& child : library.children) {
      if (!child.group || child.name != "cell" || child.arguments.size() != 1 || child.arguments[0] != cell) continue;
      if (group)
        throw PathError(path + ":" + std::to_string(child.line) + ": cell " + cell + " is given twice");
      group = &child;
    }
    if (!group) throw PathError(path + ": library " + library.arguments[0] + " holds no cell " + cell);

    const CellPins   pins     = pins_of(*group, path);
    const Statement* function = attribute(*pins.output, "function", path);
    if (!function)
      throw PathError(path + ":" + std::to_string(pins.output->line) + ": output " + pins.output->arguments[0] +
                      " of " + cell + " has no function");
    CellModel model;
    model.name     = cell;
    model.inputs   = pins.inputs;
    model.output   = pins.output->arguments[0];
    model.function = parse_function(function->value, model.inputs, path + ":" + std::to_string(function->line));
    models.emplace(cell, model);
  }
  return models;
}

// ----------------------------------------------------------------------------
//  Untimed cells
// ----------------------------------------------------------------------------
std::vector<std::string> untimed_cells(const std::string& path) {
  const Statement          library = read_library(path);
  std::vector<std::string> untimed;
  for (const Statement& cell : library.children) {
    if (!cell.group || cell.name != "cell") continue;
    const CellPins pins = pins_of(cell, path);

    // related_pin may list several pins, separated by blanks
    std::set<std::string> timed;
    for (const Statement& timing : pins.output->children) {
      if (!timing.group || timing.name != "timing") continue;
      const Statement* related = attribute(timing, "related_pin", path);
      if (!related)
        throw PathError(path + ":" + std::to_string(timing.line) + ": timing group of " + pins.name +
                        " without related_pin");
      std::istringstream names(related->value);
      for (std::string name; names >> name;) {
        if (std::find(pins.inputs.begin(), pins.inputs.end(), name) == pins.inputs.end())
          throw PathError(path + ":" + std::to_string(related->line) + ": related_pin " + name + " is not an input of " +
                          pins.name);
        timed.insert(name);
      }
    }
    if (timed.size() < pins.inputs.size()) untimed.push_back(pins.name);
  }
  return untimed;
}

}  // namespace uftex::paths
